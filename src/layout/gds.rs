use super::Drawn;
use anyhow::{Context, Result};
use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsTextElem, GdsUnits,
};
use std::path::Path;

/// Fixed dates, so that a rebuilt view equals the committed one byte for byte.
fn dates() -> GdsDateTimes {
    GdsDateTimes {
        modified: Default::default(),
        accessed: Default::default(),
    }
}

fn pt(x: i64, y: i64) -> GdsPoint {
    GdsPoint::new(x as i32, y as i32)
}

impl Drawn {
    pub fn to_gds(&self) -> GdsLibrary {
        let mut cell = GdsStruct::new(self.name.clone());
        cell.dates = dates();
        for s in &self.shapes {
            let r = s.rect;
            cell.elems.push(GdsElement::GdsBoundary(GdsBoundary {
                layer: s.layer.layer,
                datatype: s.layer.datatype,
                xy: vec![
                    pt(r.x0, r.y0),
                    pt(r.x1, r.y0),
                    pt(r.x1, r.y1),
                    pt(r.x0, r.y1),
                    pt(r.x0, r.y0),
                ],
                ..Default::default()
            }));
        }
        for l in &self.labels {
            cell.elems.push(GdsElement::GdsTextElem(GdsTextElem {
                string: l.text.clone(),
                layer: l.layer.layer,
                texttype: l.layer.datatype,
                xy: pt(l.x, l.y),
                ..Default::default()
            }));
        }
        let mut lib = GdsLibrary::new(self.name.clone());
        lib.dates = dates();
        lib.units = GdsUnits::new(1e-3, 1e-9);
        lib.structs.push(cell);
        lib
    }

    pub fn write_gds(&self, path: impl AsRef<Path>) -> Result<()> {
        let path = path.as_ref();
        write_atomic(path, |tmp| {
            self.to_gds()
                .save(tmp)
                .map_err(|e| anyhow::anyhow!("{e:?}"))
        })
        .with_context(|| format!("writing {}", path.display()))
    }
}

/// Writes through a temporary file beside `path`, so that nothing half-written is left
/// under the output's name.
pub(super) fn write_atomic(path: &Path, f: impl FnOnce(&Path) -> Result<()>) -> Result<()> {
    if let Some(dir) = path.parent().filter(|d| !d.as_os_str().is_empty()) {
        std::fs::create_dir_all(dir)?;
    }
    let tmp = path.with_extension("partial");
    if let Err(e) = f(&tmp) {
        let _ = std::fs::remove_file(&tmp);
        return Err(e);
    }
    std::fs::rename(&tmp, path)?;
    Ok(())
}
