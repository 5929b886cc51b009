pub mod centre;
pub mod closed;
pub mod compliance;
pub mod extract;
pub mod level;
pub mod macromodel;
pub mod nodal;
pub mod versus;
