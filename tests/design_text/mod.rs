//! The committed design file with one key set or taken out. A key is
//! TABLE.NAME, and the table may be an array table such as bias.resistor.

#![allow(dead_code)]

pub fn default_text() -> String {
    std::fs::read_to_string("design/dac12.toml").unwrap()
}

/// Every line of the design file, each with the table it sits in.
fn lines() -> Vec<(String, String)> {
    let mut table = String::new();
    let mut out = Vec::new();
    for line in default_text().lines() {
        if line.starts_with('[') {
            table = line.trim_matches(|c| c == '[' || c == ']').to_string();
        }
        out.push((table.clone(), line.to_string()));
    }
    out
}

fn is_key(table: &str, line: &str, key: &str) -> bool {
    let (want, name) = key.rsplit_once('.').unwrap();
    table == want && line.starts_with(&format!("{name} ="))
}

pub fn with(key: &str, value: &str) -> String {
    let name = key.rsplit_once('.').unwrap().1;
    let mut found = false;
    let mut out = String::new();
    for (table, line) in lines() {
        if is_key(&table, &line, key) {
            out.push_str(&format!("{name} = {value}\n"));
            found = true;
        } else {
            out.push_str(&line);
            out.push('\n');
        }
    }
    assert!(found, "{key} not found");
    out
}

pub fn without(key: &str) -> String {
    let mut out = String::new();
    for (_, line) in lines().into_iter().filter(|(t, l)| !is_key(t, l, key)) {
        out.push_str(&line);
        out.push('\n');
    }
    out
}
