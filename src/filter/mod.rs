pub mod biquad;
pub mod bode;
pub mod centring;
pub mod compare;
pub mod ideal;
pub mod measure;
pub mod report;
pub mod sensitivity;
