pub mod area;
pub mod evaluate;
pub mod file;
pub mod rows;
pub mod search;
pub mod size;
pub mod space;
