// gm/ID characterisation

pub mod chart;
pub mod point;
pub mod run;
pub mod sweep;
pub mod table;

#[cfg(test)]
mod tests;
