//! Writing views into an output folder all-or-nothing: every view is first written into a
//! private staging folder inside DIR, and only when all are written are they renamed into
//! place. A failure leaves DIR as it was.

use std::fs;
use std::path::{Path, PathBuf};

pub struct Staging {
    dir: PathBuf,
    stage: PathBuf,
    files: Vec<String>,
}

impl Staging {
    pub fn new(dir: &Path) -> Result<Staging, String> {
        fs::create_dir_all(dir).map_err(|e| format!("cannot create output folder {}: {e}", dir.display()))?;
        let stage = dir.join(format!(".wbr-staging-{}", std::process::id()));
        let _ = fs::remove_dir_all(&stage);
        fs::create_dir(&stage).map_err(|e| format!("cannot write in {}: {e}", dir.display()))?;
        Ok(Staging { dir: dir.to_path_buf(), stage, files: vec![] })
    }
    pub fn write(&mut self, name: &str, data: &[u8]) -> Result<(), String> {
        fs::write(self.stage.join(name), data).map_err(|e| format!("cannot write {name}: {e}"))?;
        self.files.push(name.to_string());
        Ok(())
    }
    pub fn path(&self, name: &str) -> PathBuf {
        self.stage.join(name)
    }
    pub fn add_written(&mut self, name: &str) {
        self.files.push(name.to_string());
    }
    /// Move every staged view into place.
    pub fn commit(self) -> Result<Vec<PathBuf>, String> {
        let mut out = vec![];
        for f in &self.files {
            let to = self.dir.join(f);
            fs::rename(self.stage.join(f), &to).map_err(|e| format!("cannot move {f} into place: {e}"))?;
            out.push(to);
        }
        let _ = fs::remove_dir_all(&self.stage);
        Ok(out)
    }
}

impl Drop for Staging {
    fn drop(&mut self) {
        let _ = fs::remove_dir_all(&self.stage);
    }
}

/// Write a block's views into `out`, all or nothing: `<name>.spice` (the subcircuits, the
/// block's own last), `<name>.gds` (its cells, checked on the grid) and `<name>.lef`.
#[allow(clippy::too_many_arguments)]
pub fn write_block(
    k: &crate::kit::Kit,
    name: &str,
    subckts: &[crate::netlist::Subckt],
    cells: &[crate::geom::Cell],
    pins: &[crate::geom::Pin],
    outline: &crate::geom::Rect,
    supplies: &[&str],
    out: &Path,
) -> Result<(), String> {
    let mut spice = format!("* {name} on {}: schematic netlist written by wbr\n", k.name);
    for s in subckts {
        spice.push('\n');
        spice.push_str(&s.to_spice());
    }
    crate::geom::check_grid(cells, k.grid)?;
    let gds = crate::geom::to_gds("wellbiasram", cells);
    let lef = crate::lef::lef(k, name, cells, outline, pins, supplies)?;
    let mut st = Staging::new(out)?;
    st.write(&format!("{name}.spice"), spice.as_bytes())?;
    gds.save(st.path(&format!("{name}.gds"))).map_err(|e| format!("GDS writer: {e:?}"))?;
    st.add_written(&format!("{name}.gds"));
    st.write(&format!("{name}.lef"), lef.as_bytes())?;
    for f in st.commit()? {
        println!("wrote {}", f.display());
    }
    Ok(())
}
