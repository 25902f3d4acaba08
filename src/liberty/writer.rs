use super::Library; use crate::Result; use std::path::Path;
pub fn write_library(library: &Library, path: &Path) -> Result<()> { todo!() }
