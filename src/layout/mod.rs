pub mod array;
pub mod gds;
pub mod geometry;
pub mod lef;
pub mod mim;
pub mod mos;
pub mod pair;
pub mod wires;
