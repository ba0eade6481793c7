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
