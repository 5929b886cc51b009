pub mod benches;
pub mod circuits;
pub mod layout;
pub mod netlist;
pub mod ngspice;
pub mod sky130;
