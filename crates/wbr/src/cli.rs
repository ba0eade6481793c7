//! Flag parsing shared by the subcommands: `--name value` or `--name=value`, each flag
//! known by name; anything else is an error naming it.

use std::collections::HashMap;

pub struct Flags(HashMap<String, String>);

impl Flags {
    pub fn parse(args: &[String], known: &[&str]) -> Result<Flags, String> {
        let mut m = HashMap::new();
        let mut i = 0;
        while i < args.len() {
            let (name, val) = match args[i].split_once('=') {
                Some((n, v)) => (n.to_string(), v.to_string()),
                None => {
                    let v = args.get(i + 1).ok_or_else(|| format!("{} needs a value", args[i]))?;
                    i += 1;
                    (args[i - 1].clone(), v.clone())
                }
            };
            if !known.contains(&name.as_str()) {
                return Err(format!("unknown parameter '{name}' (known: {})", known.join(" ")));
            }
            m.insert(name, val);
            i += 1;
        }
        Ok(Flags(m))
    }
    pub fn get(&self, name: &str) -> Option<&str> {
        self.0.get(name).map(|s| s.as_str())
    }
    pub fn need(&self, name: &str) -> Result<&str, String> {
        self.get(name).ok_or_else(|| format!("missing {name}"))
    }
}
