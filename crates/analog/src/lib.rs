// Analog sizing and checks

pub mod core;
pub mod dvbe;
pub mod gmid;
pub mod loop_reading;
pub mod opamp_extracted;
pub mod plot;
pub mod res_views;
pub mod signoff_values;
pub mod size;
pub mod spec_file;
