// Staged writes

use std::path::{Path, PathBuf};

use crate::error::{Error, Result};

/// Write every file to a hidden temporary beside it, then rename them all, so that an
/// interrupted run leaves the previous views in place.
pub fn write_all(files: &[(PathBuf, Vec<u8>)]) -> Result<Vec<PathBuf>> {
    let mut staged = Vec::new();
    for (path, data) in files {
        let folder = path.parent().filter(|parent| !parent.as_os_str().is_empty()).unwrap_or(Path::new("."));
        std::fs::create_dir_all(folder).map_err(|err| Error::in_file(folder, format!("cannot make the folder: {err}")))?;
        let name = path.file_name().and_then(|name| name.to_str()).unwrap_or("file");
        let temporary = folder.join(format!(".{name}.tmp"));
        std::fs::write(&temporary, data).map_err(|err| Error::in_file(&temporary, format!("cannot write: {err}")))?;
        staged.push((temporary, path.clone()));
    }
    let mut written = Vec::new();
    for (temporary, path) in staged {
        std::fs::rename(&temporary, &path).map_err(|err| Error::in_file(&path, format!("cannot rename: {err}")))?;
        written.push(path);
    }
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn files_appear_together_and_no_temporary_stays() {
        println!("staged: two files are written through temporaries, and none of the temporaries is left");
        let folder = std::env::temp_dir().join(format!("nil_drift_staged_{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&folder);
        let files = vec![(folder.join("a.txt"), b"one".to_vec()), (folder.join("sub/b.txt"), b"two".to_vec())];
        let written = write_all(&files).unwrap();
        assert_eq!(written.len(), 2);
        assert_eq!(std::fs::read(folder.join("sub/b.txt")).unwrap(), b"two");
        let names: Vec<String> =
            std::fs::read_dir(&folder).unwrap().map(|entry| entry.unwrap().file_name().into_string().unwrap()).collect();
        assert!(names.iter().all(|name| !name.ends_with(".tmp")), "{names:?}");
        std::fs::remove_dir_all(&folder).unwrap();
    }
}
