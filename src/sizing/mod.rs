pub mod corners;
pub mod ekv;
pub mod input_pair;
pub mod tables;
