// Shared base of nil-drift

pub mod cli;
pub mod error;
pub mod own_check;
pub mod staged;
pub mod tech;
pub mod testing;
