pub mod compensation;
pub mod corners;
pub mod ekv;
pub mod example;
pub mod input_pair;
pub mod pseudo;
pub mod tables;
