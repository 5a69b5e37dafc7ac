pub mod bins;
pub mod cuts;
pub mod figures;
pub mod gds_read;
pub mod guard;
pub mod oxide;
pub mod rings;
pub mod units;
