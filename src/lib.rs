pub mod benches;
pub mod bias;
pub mod circuits;
pub mod layout;
pub mod netlist;
pub mod ngspice;
pub mod sky130;
