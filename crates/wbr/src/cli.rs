//! Flag parsing shared by the subcommands: `--name value` or `--name=value`, each flag
//! known by name; anything else is an error naming it. Flags listed as repeatable (`--set`)
//! may be given many times; any other flag given twice keeps its last value.

#[derive(Debug)]
pub struct Flags(Vec<(String, String)>);

impl Flags {
    pub fn parse(args: &[String], known: &[&str]) -> Result<Flags, String> {
        let mut m = Vec::new();
        let mut i = 0;
        while i < args.len() {
            let (name, val) = match args[i].split_once('=').filter(|(n, _)| n.starts_with("--")) {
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
            m.push((name, val));
            i += 1;
        }
        Ok(Flags(m))
    }
    /// The last value of `name`.
    pub fn get(&self, name: &str) -> Option<&str> {
        self.0.iter().rev().find(|(n, _)| n == name).map(|(_, v)| v.as_str())
    }
    /// Every value of a repeatable flag, in order.
    pub fn all(&self, name: &str) -> Vec<String> {
        self.0.iter().filter(|(n, _)| n == name).map(|(_, v)| v.clone()).collect()
    }
    pub fn need(&self, name: &str) -> Result<&str, String> {
        self.get(name).ok_or_else(|| format!("missing {name}"))
    }
}

#[cfg(test)]
mod tests {
    use super::Flags;

    #[test]
    fn repeated_and_equals_forms() {
        let a: Vec<String> = ["--set", "rows=4", "--set=cols=3", "--out", "d", "--temps", "-30,27"].iter().map(|s| s.to_string()).collect();
        let f = Flags::parse(&a, &["--set", "--out", "--temps"]).unwrap();
        assert_eq!(f.all("--set"), ["rows=4", "cols=3"]);
        assert_eq!(f.get("--temps"), Some("-30,27"));
        assert!(Flags::parse(&a, &["--set"]).unwrap_err().contains("'--out'"));
    }
}
