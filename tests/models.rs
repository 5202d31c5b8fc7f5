use delrung::kit::{Corner, Kit, Level};
use delrung::models::{evaluate, Device, Models, Poly};
use delrung::spec::Spec;
use delrung::spice;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::Mutex;

// one ngspice at a time from this binary
static NGSPICE: Mutex<()> = Mutex::new(());

const WIDTH: f64 = 1.41;
const LENGTH: f64 = 300.16;

fn models() -> Models {
    Models::load(Kit::Sky130).unwrap_or_else(|e| panic!("{e:#}"))
}

fn spec() -> Spec {
    Spec::load(&Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/dac12.limits.toml")).unwrap()
}

fn folder(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("models").join(name)
}

fn relative(a: f64, b: f64) -> f64 {
    (a / b - 1.0).abs()
}

// Evaluator

fn names(name: &str) -> anyhow::Result<f64> {
    match name {
        "x" => Ok(3.0),
        "w" => Ok(1.41),
        other => anyhow::bail!("no parameter {other}"),
    }
}

#[test]
fn expressions_give_known_values() {
    let cases = [
        ("2*3+1", 7.0),
        ("2+3*4-6/2", 11.0),
        ("-2**2", -4.0),
        ("2^3^2", 512.0),
        ("{1k/4}", 250.0),
        ("'2*x'", 6.0),
        ("{\"-x/2\"}", -1.5),
        ("0.017u", 1.7e-8),
        ("1meg+1e-3*2", 1e6 + 2e-3),
        ("2.7e-6", 2.7e-6),
        ("max(1,2)*min(3,4)", 6.0),
        ("sqrt(16)+abs(-2)+floor(2.7)", 8.0),
        ("pow(2,10)", 1024.0),
        ("exp(log(5))", 5.0),
        ("tanh(0)+cosh(0)", 1.0),
        ("agauss(1,0.5,1)+gauss(2,0.1,1)", 3.0),
        ("1+abs(v(t1,t2))*x", 1.0),
        ("w-0.056+2*x", 1.41 - 0.056 + 6.0),
    ];
    for (text, expected) in cases {
        let value = evaluate(text, &names).unwrap_or_else(|e| panic!("{text}: {e:#}"));
        assert!((value - expected).abs() <= 1e-12 * expected.abs().max(1.0), "{text} gives {value}, not {expected}");
    }
}

#[test]
fn garbled_expressions_fail() {
    for text in ["325.0+*", "(1+2", "1+2)", "{1+2)", "1 2", "", "foo(1)", "min(1)", "1x", "y+1", "1/0", "sqrt(-1)", "2 ? 1 : 0"] {
        assert!(evaluate(text, &names).is_err(), "{text:?} was accepted");
    }
}

// Figures against the files and hand calculation

#[test]
fn kit_numbers_read_from_the_files() {
    let models = models();
    let sheets = [(Level::Nominal, 325.0, 2000.0), (Level::High, 370.0, 2300.0), (Level::Low, 277.0, 1700.0)];
    for (level, high, xhigh) in sheets {
        assert_eq!(models.sheet_ohm(Poly::High, level).unwrap(), high);
        assert_eq!(models.sheet_ohm(Poly::XHigh, level).unwrap(), xhigh);
    }
    assert_eq!(models.widths(Poly::High).unwrap(), vec![0.35, 0.69, 1.41, 2.85, 5.73]);
    assert_eq!(models.widths(Poly::XHigh).unwrap(), vec![0.35, 0.69, 1.41, 2.85, 5.73]);

    let tc = models.tc(Poly::High, Level::Nominal).unwrap();
    assert_eq!((tc.tc1, tc.tc2, tc.tnom), (0.514e-3, 0.122e-5, 30.0));
    let tc = models.tc(Poly::XHigh, Level::High).unwrap();
    assert!((tc.tc1 - (-1.47e-3 - 5e-7 * 2300.0)).abs() < 1e-15, "xhigh_po tc1 {}", tc.tc1);

    assert_eq!(models.mismatch(Poly::High).unwrap(), 2.06e-2);
    assert_eq!(models.mismatch(Poly::XHigh).unwrap(), 4.64e-2);
    assert_eq!(models.head_mismatch().unwrap(), 6.3e-2);
    assert_eq!(models.vth_mismatch(Device::Nfet).unwrap(), 3.356e-3);
    assert_eq!(models.vth_mismatch(Device::Pfet).unwrap(), 5.856e-3);

    for (level, factor) in [(Level::Nominal, 1.0), (Level::High, 1.19), (Level::Low, 0.81)] {
        let cap = models.cap_per_um2(level).unwrap();
        assert!(relative(cap, 0.106e-15 * factor) < 1e-9, "cap {level:?}: {cap:e} F/um2");
    }
}

#[test]
fn segment_at_tt_by_hand() {
    let tt = spec().corner("tt").unwrap().clone();
    let segment = models().segment(Poly::High, WIDTH, LENGTH, &tt).unwrap();

    // effective width 1.41 - 0.001, body length l + 0.247, head 345.8312 ohm um
    // over weff + 0.1558, body tc from tnom 30 C
    let weff = WIDTH - 0.001;
    let dt: f64 = 27.0 - 30.0;
    let body = 325.0 * (LENGTH + 0.247) / weff * (1.0 + 0.514e-3 * dt + 0.122e-5 * dt * dt);
    let head = 345.8312 / (weff + 0.1558);
    let cap = (LENGTH + 2.08) * weff * 0.106e-15;
    assert!(relative(segment.body_ohm, body) < 1e-12, "body {} against {body}", segment.body_ohm);
    assert!(relative(segment.head_ohm, head) < 1e-12, "head {} against {head}", segment.head_ohm);
    assert!(relative(segment.cap_f, cap) < 1e-12, "cap {} against {cap}", segment.cap_f);
}

#[test]
fn segment_sigma_by_hand() {
    let models = models();
    let tt = spec().corner("tt").unwrap().clone();

    let segment = models.segment(Poly::High, WIDTH, LENGTH, &tt).unwrap();
    let body = 2.06e-2 / (WIDTH * LENGTH).sqrt() * segment.body_ohm;
    let head = 6.3e-2 / WIDTH.sqrt() * segment.head_ohm;
    let expected = body.hypot(head) / segment.ohm();
    let sigma = models.segment_sigma(Poly::High, WIDTH, LENGTH, &tt).unwrap();
    println!("res_high_po {WIDTH} x {LENGTH}: sigma {sigma:.6e}, hand {expected:.6e}");
    assert!((sigma - expected).abs() < 1e-9, "sigma {sigma:e} against {expected:e}");

    // res_xhigh_po's heads draw apart, so each adds its own variance; a short
    // segment lets the heads show
    let short = 5.16;
    let segment = models.segment(Poly::XHigh, WIDTH, short, &tt).unwrap();
    let body = 4.64e-2 / (WIDTH * short).sqrt() * segment.body_ohm;
    let heads = 6.3e-2 / WIDTH.sqrt() * segment.head_ohm;
    let expected = body.hypot(heads / 2.0_f64.sqrt()) / segment.ohm();
    let sigma = models.segment_sigma(Poly::XHigh, WIDTH, short, &tt).unwrap();
    println!("res_xhigh_po {WIDTH} x {short}: sigma {sigma:.6e}, hand {expected:.6e}");
    assert!((sigma - expected).abs() < 1e-9, "xhigh sigma {sigma:e} against {expected:e}");
    let shared = body.hypot(heads) / segment.ohm();
    assert!((sigma - shared).abs() > 1e-6, "one shared head draw would give the same sigma");
}

#[test]
fn vth_sigma_by_hand() {
    let models = models();
    let (w, l): (f64, f64) = (4.0, 0.18);
    let nfet = 3.356e-3 / (w * l).sqrt() * (0.008 * 8.0 / l + 0.992) * (0.035 * 7.0 / w + 0.965) * (0.001 * 56.0 / (w * l) + 0.999);
    let sigma = models.vth_sigma(Device::Nfet, w, l).unwrap();
    println!("nfet_01v8 4 x 0.18: sigma {:.4} mV, hand {:.4} mV", sigma * 1e3, nfet * 1e3);
    assert!((sigma - nfet).abs() < 1e-12, "nfet {sigma:e} against {nfet:e}");

    // the pfet model adds its mismatch term outside the geometry factors
    let pfet = 5.856e-3 / (w * l).sqrt();
    let sigma = models.vth_sigma(Device::Pfet, w, l).unwrap();
    assert!((sigma - pfet).abs() < 1e-12, "pfet {sigma:e} against {pfet:e}");
}

// Second simulation in ngspice

struct Simulated {
    ohm: [f64; 3],
    cap_f: [f64; 2],
}

fn simulate(corner: &Corner) -> Simulated {
    let header = Kit::Sky130.spice_header(corner).unwrap();
    let deck = format!(
        "resistor and capacitance check at {name}
{header}
v1 a 0 1
xr1 a 0 0 sky130_fd_pr__res_high_po_1p41 l={LENGTH}
v2 b 0 1
xr2 b 0 0 sky130_fd_pr__res_xhigh_po w={WIDTH} l={LENGTH}
v3 c 0 1
xr3 c 0 0 sky130_fd_pr__res_high_po_2p85 l={LENGTH}
v4 d 0 dc 0 ac 1
xc1 d d 0 sky130_fd_pr__res_high_po_1p41 l={LENGTH}
v5 e 0 dc 0 ac 1
xc2 e e 0 sky130_fd_pr__res_xhigh_po w={WIDTH} l={LENGTH}
.control
set numdgt=12
op
let ohm1 = -1/i(v1)
let ohm2 = -1/i(v2)
let ohm3 = -1/i(v3)
print ohm1 ohm2 ohm3
ac lin 1 1meg 1meg
let cap1 = abs(imag(i(v4)))/(2*pi*1e6)
let cap2 = abs(imag(i(v5)))/(2*pi*1e6)
print cap1 cap2
echo models check: done
.endc
.end
",
        name = corner.name
    );
    let output = {
        let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
        spice::run(&deck, &folder(&corner.name), "models check: done").unwrap_or_else(|e| panic!("{e:#}"))
    };
    let value = |name: &str| -> f64 {
        let line = output
            .lines()
            .find(|l| l.trim_start().starts_with(&format!("{name} =")))
            .unwrap_or_else(|| panic!("ngspice printed no {name} at {}", corner.name));
        line.split('=').nth(1).unwrap().trim().parse().unwrap_or_else(|_| panic!("cannot read {line:?}"))
    };
    Simulated { ohm: [value("ohm1"), value("ohm2"), value("ohm3")], cap_f: [value("cap1"), value("cap2")] }
}

#[test]
fn ngspice_agrees_at_three_corners() {
    let models = models();
    let spec = spec();
    let mut totals = Vec::new();
    for name in ["tt", "ss_hot", "ff_cold"] {
        let corner = spec.corner(name).unwrap();
        let simulated = simulate(corner);
        let cases = [(Poly::High, WIDTH), (Poly::XHigh, WIDTH), (Poly::High, 2.85)];
        for ((poly, width), ohm) in cases.iter().zip(simulated.ohm) {
            let model = models.segment(*poly, *width, LENGTH, corner).unwrap().ohm();
            println!("{name} {} {width}: ngspice {ohm:.3} ohm, model {model:.3} ohm", poly.name());
            assert!(relative(model, ohm) < 1e-4, "{name} {} {width}: {model} against ngspice {ohm}", poly.name());
        }
        for (poly, cap) in [Poly::High, Poly::XHigh].iter().zip(simulated.cap_f) {
            let model = models.segment(*poly, WIDTH, LENGTH, corner).unwrap().cap_f;
            println!("{name} {}: ngspice {:.4} fF, model {:.4} fF", poly.name(), cap * 1e15, model * 1e15);
            assert!(relative(model, cap) < 0.01, "{name} {}: {model:e} F against ngspice {cap:e} F", poly.name());
        }
        totals.push((simulated.ohm[0], simulated.cap_f[0]));
    }

    // the corners must move both figures by more than the tolerance, or the comparison proves nothing
    for pair in totals.windows(2) {
        assert!(relative(pair[0].0, pair[1].0) > 0.05 && relative(pair[0].1, pair[1].1) > 0.05, "{pair:?}");
    }
}

/// Sample sigma of many res_high_po instances in one ngspice run with the
/// mismatch switch on, and one res_xhigh_po's two head resistances.
#[test]
fn ngspice_mismatch_spread() {
    const COUNT: usize = 1000;
    let tt = spec().corner("tt").unwrap().clone();
    let header = Kit::Sky130.spice_header(&tt).unwrap();
    let header = header.replace(".param mc_mm_switch=0", ".param mc_mm_switch=1");
    assert!(header.contains(".param mc_mm_switch=1"), "the header has no mismatch switch");
    let mut deck = format!("mismatch spread of {COUNT} units\n.options seed=20240611\n{header}");
    for k in 0..COUNT {
        deck.push_str(&format!("v{k} a{k} 0 1\nx{k} a{k} 0 0 sky130_fd_pr__res_high_po_1p41 l={LENGTH}\n"));
    }
    deck.push_str(&format!(
        "vh h 0 1\nxh h 0 0 sky130_fd_pr__res_xhigh_po w={WIDTH} l=5.16\n.control\nset numdgt=12\nop\nprint all\n\
         print @r.xh.rend1[resistance] @r.xh.rend2[resistance]\necho models check: done\n.endc\n.end\n"
    ));
    let output = {
        let _one = NGSPICE.lock().unwrap_or_else(|e| e.into_inner());
        spice::run(&deck, &folder("mismatch"), "models check: done").unwrap_or_else(|e| panic!("{e:#}"))
    };
    let number = |line: &str| -> f64 { line.split('=').nth(1).unwrap().trim().parse().unwrap() };
    let ohms: Vec<f64> = (0..COUNT)
        .map(|k| {
            let key = format!("v{k}#branch =");
            let line = output.lines().find(|l| l.starts_with(&key)).unwrap_or_else(|| panic!("no {key}"));
            -1.0 / number(line)
        })
        .collect();
    let mean = ohms.iter().sum::<f64>() / COUNT as f64;
    let sample = (ohms.iter().map(|r| (r - mean).powi(2)).sum::<f64>() / (COUNT - 1) as f64).sqrt() / mean;
    let sigma = models().segment_sigma(Poly::High, WIDTH, LENGTH, &tt).unwrap();
    println!("{COUNT} units in ngspice: sigma {sample:.4e}, model {sigma:.4e}");

    // the sample sigma of 1000 draws is good to about 2.2 % (one sigma)
    assert!(relative(sample, sigma) < 0.1, "ngspice {sample:e} against {sigma:e}");

    let heads: Vec<f64> = ["rend1", "rend2"]
        .iter()
        .map(|h| {
            let key = format!("@r.xh.{h}[resistance] =");
            number(output.lines().find(|l| l.starts_with(&key)).unwrap_or_else(|| panic!("no {key}")))
        })
        .collect();
    println!("res_xhigh_po heads {:.4} and {:.4} ohm", heads[0], heads[1]);
    assert!(relative(heads[0], heads[1]) > 1e-6, "the two heads took one draw");
}

// Broken kits

const COPIED: [&str; 2] = ["continuous", "rescap/sky130_fd_pr__model__res.model.spice"];

/// A copy of the model files the loader reads, patched by `change`.
fn patched(name: &str, change: impl FnOnce(&Path)) -> PathBuf {
    let source = Kit::Sky130.models_dir().unwrap();
    let dir = folder(name);
    if dir.exists() {
        std::fs::remove_dir_all(&dir).unwrap();
    }
    std::fs::create_dir_all(dir.join("continuous")).unwrap();
    std::fs::create_dir_all(dir.join("rescap")).unwrap();
    for entry in std::fs::read_dir(source.join(COPIED[0])).unwrap() {
        let path = entry.unwrap().path();
        std::fs::copy(&path, dir.join("continuous").join(path.file_name().unwrap())).unwrap();
    }
    std::fs::copy(source.join(COPIED[1]), dir.join(COPIED[1])).unwrap();
    change(&dir);
    dir
}

fn edit(path: &Path, change: impl FnOnce(String) -> String) {
    let text = std::fs::read_to_string(path).unwrap();
    let changed = change(text.clone());
    assert_ne!(text, changed, "the patch did not apply to {}", path.display());
    std::fs::write(path, changed).unwrap();
}

fn tt_segment_error(dir: &Path) -> String {
    let tt = spec().corner("tt").unwrap().clone();
    let models = Models::load_dir(dir).unwrap_or_else(|e| panic!("{e:#}"));
    match models.segment(Poly::High, WIDTH, LENGTH, &tt) {
        Ok(segment) => panic!("a broken kit gave {segment:?}"),
        Err(error) => format!("{error:#}"),
    }
}

#[test]
fn unpatched_copy_loads() {
    let dir = patched("unpatched", |_| {});
    let tt = spec().corner("tt").unwrap().clone();
    let copy = Models::load_dir(&dir).unwrap().segment(Poly::High, WIDTH, LENGTH, &tt).unwrap();
    assert_eq!(copy, models().segment(Poly::High, WIDTH, LENGTH, &tt).unwrap());
}

#[test]
fn missing_file_fails() {
    let dir = patched("missing_file", |dir| std::fs::remove_file(dir.join("continuous/parameters_res_high.spice")).unwrap());
    let error = format!("{:#}", Models::load_dir(&dir).err().expect("a kit without parameters_res_high.spice loaded"));
    println!("{error}");
    assert!(error.contains("parameters_res_high.spice"), "{error}");
}

#[test]
fn missing_parameter_fails() {
    let dir = patched("missing_parameter", |dir| {
        edit(&dir.join("continuous/parameters_res_nom.spice"), |text| {
            text.lines().filter(|l| !l.starts_with(".param sw_poly_head_res")).collect::<Vec<_>>().join("\n")
        })
    });
    let error = tt_segment_error(&dir);
    println!("{error}");
    assert!(error.contains("parameter sw_poly_head_res is defined in none of"), "{error}");
    assert!(error.contains("parameters_res_nom.spice"), "{error}");
}

#[test]
fn garbled_parameter_fails() {
    let garbled = ".param sw_sky130_fd_pr__res_high_po_rs = {325.0+*}";
    let dir = patched("garbled_parameter", |dir| {
        edit(&dir.join("continuous/parameters_res_nom.spice"), |text| {
            text.lines()
                .map(|l| if l.starts_with(".param sw_sky130_fd_pr__res_high_po_rs") { garbled } else { l })
                .collect::<Vec<_>>()
                .join("\n")
        })
    });
    let error = tt_segment_error(&dir);
    println!("{error}");
    assert!(error.contains(&format!("parameters_res_nom.spice line 17: {garbled}")), "{error}");
}

#[test]
fn unbalanced_line_fails() {
    let dir = patched("unbalanced_line", |dir| {
        edit(&dir.join("continuous/parameters_res_nom.spice"), |text| {
            text.replace(".param sw_poly_head_res = {1.0+corner_factor*0.0}", ".param sw_poly_head_res = {1.0+corner_factor*0.0")
        })
    });
    let error = tt_segment_error(&dir);
    println!("{error}");
    assert!(error.contains("parameters_res_nom.spice line 19: .param sw_poly_head_res"), "{error}");
}

#[test]
fn missing_kit_fails() {
    assert!(Kit::named("nokit").is_err());

    let output = Command::new(env!("CARGO_BIN_EXE_delrung"))
        .arg("kit")
        .current_dir(env!("CARGO_MANIFEST_DIR"))
        .env("PDK_ROOT", folder("no_such_pdk_root"))
        .output()
        .unwrap();
    let stderr = String::from_utf8_lossy(&output.stderr);
    println!("{stderr}");
    assert!(!output.status.success(), "delrung kit passed without a kit");
    assert!(stderr.contains("no kit at"), "{stderr}");
}

#[test]
fn kit_command_prints_every_corner() {
    let output = Command::new(env!("CARGO_BIN_EXE_delrung")).arg("kit").current_dir(env!("CARGO_MANIFEST_DIR")).output().unwrap();
    let stdout = String::from_utf8_lossy(&output.stdout);
    assert!(output.status.success(), "{}", String::from_utf8_lossy(&output.stderr));
    for corner in &spec().corners {
        let rows = stdout.lines().filter(|l| l.starts_with(&format!("{:<8} ", corner.name))).count();
        assert_eq!(rows, 2, "corner {} has {rows} rows in\n{stdout}", corner.name);
    }
}

