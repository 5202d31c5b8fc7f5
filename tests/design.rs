use delrung::design::Design;
use std::path::Path;

mod design_text;
use design_text::{default_text, with};

fn error(path: &str) -> String {
    format!("{:#}", Design::load(Path::new(path)).unwrap_err())
}

#[test]
fn default_design_loads() {
    Design::load(Path::new("design/dac12.toml")).unwrap();
}

#[test]
fn missing_key_is_named() {
    let message = error("tests/cases/design/missing_key.toml");
    assert!(message.contains("l_um") && message.contains("switch"), "{message}");
}

#[test]
fn missing_width_is_named() {
    let message = error("tests/cases/design/missing_width.toml");
    assert!(message.contains("vrefl_nfet_w_um"), "{message}");
}

#[test]
fn wrong_type_is_named() {
    let message = error("tests/cases/design/wrong_type.toml");
    assert!(message.contains("segments") && message.contains("four"), "{message}");
}

#[test]
fn unknown_kit_fails() {
    let message = error("tests/cases/design/nokit.toml");
    assert!(message.contains("nokit") && message.contains("kit"), "{message}");
}

#[test]
fn garbled_file_fails() {
    let message = error("tests/cases/design/garbled.toml");
    assert!(message.contains("garbled.toml"), "{message}");
}

#[test]
fn unknown_key_fails() {
    let message = error("tests/cases/design/unknown_key.toml");
    assert!(message.contains("corner"), "{message}");
}

#[test]
fn missing_file_fails() {
    let message = error("tests/cases/design/absent.toml");
    assert!(message.contains("absent.toml"), "{message}");
}

// each limit: (key, just inside, just past)
const LIMITS: [(&str, &str, &str); 27] = [
    ("unit.width_um", "2.85", "1.4"),
    ("unit.segments", "1", "0"),
    ("unit.segments", "8", "9"),
    ("unit.segment_length_um", "50.0", "49.995"),
    ("unit.segment_length_um", "600.0", "600.005"),
    ("switch.l_um", "0.18", "0.175"),
    ("switch.l_um", "1.0", "1.005"),
    ("switch.vrefh_pfet_w_um", "32.0", "32.005"),
    ("switch.vrefh_pfet_w_um", "0.42", "0.415"),
    ("switch.vrefh_nfet_w_um", "0.42", "0.415"),
    ("switch.vrefh_nfet_w_um", "32.0", "32.005"),
    ("switch.vrefl_nfet_w_um", "0.42", "0.415"),
    ("switch.vrefl_nfet_w_um", "32.0", "32.005"),
    ("switch.vrefl_pfet_w_um", "0.42", "0.415"),
    ("switch.vrefl_pfet_w_um", "32.0", "32.005"),
    ("switch.vrefl_nfet_w_um", "4.0", "4.001"),
    ("driver.l_um", "0.15", "0.145"),
    ("driver.l_um", "1.0", "1.005"),
    ("driver.nfet_w_um", "0.42", "0.415"),
    ("driver.pfet_w_um", "8.0", "8.005"),
    ("decoder.l_um", "0.15", "0.145"),
    ("decoder.l_um", "1.0", "1.005"),
    ("decoder.nfet_w_um", "0.42", "0.415"),
    ("decoder.pfet_w_um", "8.0", "8.005"),
    ("decoder.nfet_w_um", "1.0", "1.001"),
    ("unit.segment_length_um", "300.005", "300.001"),
    ("switch.vrefh_nfet_w_um", "0.42", "-16.0"),
];

#[test]
fn limits_hold_at_both_sides() {
    for (key, inside, past) in LIMITS {
        Design::parse(&with(key, inside)).unwrap_or_else(|e| panic!("{key} = {inside} refused: {e:#}"));
        let message = format!("{:#}", Design::parse(&with(key, past)).expect_err(&format!("{key} = {past} accepted")));
        assert!(message.contains(key), "{key} = {past}: {message}");
    }
}

#[test]
fn split_must_be_one_of_the_four() {
    for (msb, lsb, good) in [(2, 10, true), (5, 7, true), (1, 11, false), (6, 6, false), (4, 7, false), (4, 9, false)] {
        let text = default_text().replacen("msb = ", "msb = X", 1).replacen("lsb = ", "lsb = Y", 1);
        let text = text.lines().map(|l| {
            if l.starts_with("msb = X") { format!("msb = {msb}") } else if l.starts_with("lsb = Y") { format!("lsb = {lsb}") } else { l.to_string() }
        }).collect::<Vec<_>>().join("\n");
        let result = Design::parse(&text);
        assert_eq!(result.is_ok(), good, "{msb}+{lsb}: {result:?}");
        if !good {
            assert!(format!("{:#}", result.unwrap_err()).contains(&format!("{msb}+{lsb}")));
        }
    }
}

#[test]
fn design_file_round_trips() {
    let design = Design::load(Path::new("design/dac12.toml")).unwrap();
    let text = design.to_toml(&["header".to_string()]);
    assert!(text.starts_with("# header\n"));
    assert_eq!(Design::parse(&text).unwrap(), design);
}

#[test]
fn missing_decoder_table_is_named() {
    let text = default_text();
    let cut = &text[..text.find("[decoder]").unwrap()];
    let message = format!("{:#}", Design::parse(cut).unwrap_err());
    assert!(message.contains("decoder"), "{message}");
}
