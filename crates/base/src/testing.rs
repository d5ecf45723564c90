// Test helpers

use std::path::{Path, PathBuf};

/// The project's root, two folders above this crate.
pub fn root() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).ancestors().nth(2).unwrap().to_path_buf()
}

/// A test input under tests/cases.
pub fn case(name: &str) -> PathBuf {
    root().join("tests/cases").join(name)
}

/// A file in this test run's own scratch folder for `tag`; the folder is made.
pub fn scratch_file(tag: &str, name: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("nil-drift-{tag}-{}", std::process::id()));
    std::fs::create_dir_all(&folder).unwrap();
    folder.join(name)
}

/// An empty place for a folder that a test expects to be written, or not.
pub fn scratch_folder(tag: &str) -> PathBuf {
    let folder = std::env::temp_dir().join(format!("nil-drift-{tag}-{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&folder);
    folder
}
