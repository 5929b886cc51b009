pub mod lookup;
pub mod mismatch;
pub mod sweep;
pub mod table;
