pub mod array;
pub mod compensation;
pub mod gds;
pub mod geometry;
pub mod lef;
pub mod mim;
pub mod mos;
pub mod pair;
