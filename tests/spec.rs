use delrung::kit::{Level, Process};
use delrung::spec::Spec;
use std::path::Path;

#[test]
fn limits_file_reads() {
    let spec = Spec::load(Path::new("signoff/dac12.limits.toml")).unwrap();
    assert_eq!(spec.corners.len(), 7);
    let hot = spec.corner("ss_hot").unwrap();
    assert_eq!((hot.process, hot.res, hot.cap), (Process::Ss, Level::High, Level::High));
    assert_eq!(spec.corner("tt").unwrap().res, Level::Nominal);
    assert_eq!(spec.max("dnl").unwrap(), 0.9);
    assert_eq!(spec.max("inl_stretch").unwrap(), 0.5);
    assert_eq!(spec.samples("inl_mc").unwrap(), 40);
    assert_eq!(spec.max("settle").unwrap(), 2.0);
    assert_eq!(spec.goal_max("area_um2").unwrap(), 300000.0);
}

#[test]
fn header_names_every_file() {
    let spec = Spec::load(Path::new("signoff/dac12.limits.toml")).unwrap();
    let header = spec.kit.spice_header(spec.corner("ff_cold").unwrap()).unwrap();
    assert!(header.contains("parameters_fet_ff.spice"), "{header}");
    assert!(header.contains("parameters_res_low.spice"), "{header}");
    assert!(header.contains("res_low__cap_low__lin.spice"), "{header}");
    assert!(header.contains(".temp -40"), "{header}");
}

#[test]
fn bad_specifications_fail() {
    let good = std::fs::read_to_string("signoff/dac12.limits.toml").unwrap();
    let nokit = good.replace("kit = \"sky130\"", "kit = \"nokit\"");
    assert!(format!("{:#}", Spec::parse(&nokit).unwrap_err()).contains("nokit"));
    let process = good.replace("process = \"ss\"", "process = \"xx\"");
    assert!(format!("{:#}", Spec::parse(&process).unwrap_err()).contains("xx"));
    assert!(Spec::parse("kit = \"sky130\"\n[[corner]\n").is_err());
    let spec = Spec::parse(&good).unwrap();
    assert!(format!("{:#}", spec.max("nosuchrow").unwrap_err()).contains("nosuchrow"));
    assert!(Spec::load(Path::new("signoff/absent.toml")).is_err());
}
