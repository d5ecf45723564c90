// Helpers of the command-line tests

use std::path::{Path, PathBuf};
use std::process::Output;

pub fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

/// Assert a run that failed, named every word in `words` on stderr and wrote nothing to `out`.
pub fn assert_refused(output: &Output, out: &Path, name: &str, words: &[&str]) {
    let message = String::from_utf8_lossy(&output.stderr);
    println!("  {name}: {}", message.trim());
    assert!(!output.status.success());
    for word in words {
        assert!(message.contains(word), "'{word}' missing from {message}");
    }
    assert!(!out.exists(), "{name} wrote {}", out.display());
}
