// Command line

use std::collections::BTreeMap;
use std::path::PathBuf;

use crate::error::{Error, Result};

/// A command line: at most one file, and flags that take one value each, once.
pub struct Arguments {
    pub file: Option<PathBuf>,
    values: BTreeMap<String, String>,
}

impl Arguments {
    pub fn value(&mut self, flag: &str) -> Option<String> {
        self.values.remove(flag)
    }

    pub fn path(&mut self, flag: &str) -> Option<PathBuf> {
        self.value(flag).map(PathBuf::from)
    }
}

/// Read a command line whose options are the value `flags`; `file` names the one file in messages.
pub fn parse_arguments(args: &[String], flags: &[&str], file: &str, usage: &str) -> Result<Arguments> {
    let mut arguments = Arguments { file: None, values: BTreeMap::new() };
    let mut rest = args.iter();

    while let Some(arg) = rest.next() {
        match arg.as_str() {
            flag if flags.contains(&flag) => {
                let Some(value) = rest.next() else {
                    return Err(Error::new(format!("{arg} needs a value\n{usage}")));
                };
                if arguments.values.insert(arg.clone(), value.clone()).is_some() {
                    return Err(Error::new(format!("{arg} is given twice\n{usage}")));
                }
            }
            option if option.starts_with("--") => {
                return Err(Error::new(format!("unknown option {option}\n{usage}")));
            }
            path => {
                if arguments.file.replace(PathBuf::from(path)).is_some() {
                    return Err(Error::new(format!("only one {file} file is read\n{usage}")));
                }
            }
        }
    }
    Ok(arguments)
}
