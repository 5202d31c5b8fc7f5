use delrung::linearity::{Line, Linearity};
use delrung::plot::{self, bins, Panel};
use std::path::{Path, PathBuf};

fn scratch(name: &str) -> PathBuf {
    let dir = std::env::temp_dir().join(format!("delrung-plot-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let path = dir.join(name);
    let _ = std::fs::remove_file(&path);
    path
}

/// Parses the file as XML and counts the elements of each given name.
fn svg_elements(path: &Path, names: &[&str]) -> Vec<usize> {
    let text = std::fs::read_to_string(path).unwrap();
    let document = roxmltree::Document::parse(&text).unwrap_or_else(|e| panic!("{}: {e}", path.display()));
    assert_eq!(document.root_element().tag_name().name(), "svg");
    names
        .iter()
        .map(|name| document.descendants().filter(|n| n.tag_name().name() == *name).count())
        .collect()
}

fn bowed() -> Linearity {
    let curve: Vec<f64> = (0..256).map(|code| code as f64 + 0.002 * (code as f64 - 128.0).powi(2) / 64.0).collect();
    Linearity::of(&curve, Line::BestFit).unwrap()
}

#[test]
fn histograms_are_well_formed() {
    let path = scratch("histograms.svg");
    let spread: Vec<f64> = (0..300).map(|i| (i as f64 * 0.37).sin()).collect();
    let narrow = [0.5, 0.5, 0.5];
    let panels = [
        Panel { title: "spread".into(), values: &spread, marker: Some(0.9) },
        Panel { title: "all alike".into(), values: &narrow, marker: None },
        Panel { title: "marker outside".into(), values: &spread, marker: Some(-3.0) },
    ];
    plot::histograms(&path, "test histograms", "LSB", &panels).unwrap();
    let counts = svg_elements(&path, &["rect", "polyline", "text"]);
    assert!(counts[0] >= plot::BINS, "{counts:?}");
    assert!(counts[1] >= 2, "{counts:?}");
    assert!(counts[2] > 10, "{counts:?}");
}

#[test]
fn curves_are_well_formed() {
    let path = scratch("curves.svg");
    plot::curves(&path, "test curves", &bowed()).unwrap();
    let counts = svg_elements(&path, &["polyline", "text"]);
    assert!(counts[0] >= 2, "{counts:?}");
    assert!(counts[1] > 10, "{counts:?}");
}

#[test]
fn empty_input_fails() {
    let path = scratch("empty.svg");
    assert!(plot::histograms(&path, "none", "LSB", &[]).is_err());
    let message = format!(
        "{:#}",
        plot::histograms(&path, "none", "LSB", &[Panel { title: "empty panel".into(), values: &[], marker: None }]).unwrap_err()
    );
    assert!(message.contains("empty panel"), "{message}");
    let bad = [1.0, f64::NAN];
    assert!(plot::histograms(&path, "nan", "LSB", &[Panel { title: "nan".into(), values: &bad, marker: None }]).is_err());

    let mut empty = bowed();
    empty.dnl.clear();
    empty.inl.clear();
    assert!(plot::curves(&path, "none", &empty).is_err());
    assert!(!path.exists());
}

#[test]
fn unwritable_path_fails() {
    let blocker = scratch("blocker");
    std::fs::write(&blocker, "a file, not a folder").unwrap();
    let path = blocker.join("curves.svg");
    let message = format!("{:#}", plot::curves(&path, "blocked", &bowed()).unwrap_err());
    assert!(message.contains("cannot write") && message.contains("curves.svg"), "{message}");

    let values = [0.1, 0.2];
    let panels = [Panel { title: "two".into(), values: &values, marker: None }];
    let path = blocker.join("histograms.svg");
    let message = format!("{:#}", plot::histograms(&path, "blocked", "LSB", &panels).unwrap_err());
    assert!(message.contains("cannot write"), "{message}");
}

#[test]
fn bins_count_edges_once() {
    let values = [0.0, 0.25, 0.5, 0.99, 1.0, -0.1, 1.1];
    let bars = bins(&values, 0.0, 1.0, 4);
    let counts: Vec<usize> = bars.iter().map(|b| b.2).collect();
    // the top edge falls in the last bin; values outside are left out
    assert_eq!(counts, [1, 1, 1, 2]);
    assert_eq!((bars[0].0, bars[3].1), (0.0, 1.0));
    assert_eq!(bars[1].0, 0.25);
}
