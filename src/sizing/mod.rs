pub mod compensation;
pub mod example;
