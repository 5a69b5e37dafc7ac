pub mod check;
pub mod design;
pub mod kit;
pub mod layout;
pub mod netlist;
pub mod optimize;
pub mod sizing;
pub mod spice;
