use anyhow::{Context, Result};
use std::path::Path;

/// Writes through a temporary name, so that nothing half-written is left under the real one.
pub fn write_atomic(path: &Path, text: &[u8]) -> Result<()> {
    let dir = path.parent().context("a path with no folder")?;
    std::fs::create_dir_all(dir).with_context(|| format!("making {}", dir.display()))?;
    let tmp = dir.join(format!(
        ".{}.part",
        path.file_name().unwrap().to_string_lossy()
    ));
    std::fs::write(&tmp, text).with_context(|| format!("writing {}", tmp.display()))?;
    std::fs::rename(&tmp, path).with_context(|| format!("renaming to {}", path.display()))?;
    Ok(())
}

