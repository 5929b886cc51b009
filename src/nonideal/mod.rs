pub mod closed;
pub mod extract;
pub mod level;
pub mod macromodel;
pub mod nodal;
pub mod versus;
