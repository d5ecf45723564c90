// MOS finger arrays

use super::layout::Layout;
use super::pattern::Placement;
use super::spec::Spec;
use crate::error::{Error, Result};
use crate::tech::Tech;

pub fn draw(spec: &Spec, _tech: &Tech, _placement: &Placement) -> Result<Layout> {
    Err(Error::in_file(&spec.path, format!("the compiler draws no {} units yet", spec.device.kind)))
}
