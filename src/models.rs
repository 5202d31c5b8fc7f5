//! Resistor, capacitor and MOS figures evaluated from the kit's own model formulas.

use crate::kit::{Corner, Kit, Level, Process};
use anyhow::{anyhow, bail, ensure, Context, Result};
use std::cell::RefCell;
use std::collections::HashMap;
use std::path::{Path, PathBuf};
use std::rc::Rc;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Poly {
    High,
    XHigh,
}

impl Poly {
    /// From the device name without the kit prefix (res_high_po, res_xhigh_po) or with it.
    pub fn named(name: &str) -> Result<Poly> {
        match name.trim_start_matches("sky130_fd_pr__") {
            "res_high_po" => Ok(Poly::High),
            "res_xhigh_po" => Ok(Poly::XHigh),
            other => anyhow::bail!("resistor \"{other}\" is not res_high_po or res_xhigh_po"),
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Poly::High => "sky130_fd_pr__res_high_po",
            Poly::XHigh => "sky130_fd_pr__res_xhigh_po",
        }
    }
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Device {
    Nfet,
    Pfet,
}

impl Device {
    pub fn name(self) -> &'static str {
        match self {
            Device::Nfet => "sky130_fd_pr__nfet_01v8",
            Device::Pfet => "sky130_fd_pr__pfet_01v8",
        }
    }
}

/// One resistor instance at a corner. `head_ohm` sums the model's head
/// elements (one for res_high_po, one at each end for res_xhigh_po). The model
/// splits `cap_f` into two halves, one at each terminal.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Segment {
    pub head_ohm: f64,
    pub body_ohm: f64,
    pub cap_f: f64,
}

impl Segment {
    pub fn ohm(&self) -> f64 {
        self.head_ohm + self.body_ohm
    }
}

/// The MOS element of a kit device's subcircuit.
fn mos_element(subckt: &Subckt) -> Result<&Element> {
    subckt
        .elements
        .iter()
        .find(|e| e.words[0].to_ascii_lowercase().starts_with('m'))
        .with_context(|| format!("no MOS element in {}", subckt.name))
}

/// Mismatch of one MOS device: threshold sigma in volts and current-factor
/// sigma as a fraction.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct MosMismatch {
    pub vth_v: f64,
    pub beta: f64,
}

/// Temperature coefficients of a resistor model, R(T) = R(tnom) (1 + tc1 dT + tc2 dT^2).
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Tc {
    pub tc1: f64,
    pub tc2: f64,
    pub tnom: f64,
}

// ngspice's default TNOM
const DEFAULT_TNOM: f64 = 27.0;

const PROCESSES: [Process; 5] = [Process::Tt, Process::Ss, Process::Ff, Process::Sf, Process::Fs];
const LEVELS: [Level; 3] = [Level::Nominal, Level::High, Level::Low];
const MODEL_FILES: [&str; 4] = [
    "continuous/models_global.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "continuous/models_fet.spice",
];
const FIXED_WIDTHS: &str = "rescap/sky130_fd_pr__model__res.model.spice";

fn fet_file(process: Process) -> String {
    format!("continuous/parameters_fet_{}.spice", process.name())
}

fn res_file(level: Level) -> String {
    format!("continuous/parameters_res_{}.spice", level.parameter_suffix())
}

fn cap_file(level: Level) -> String {
    format!("continuous/parameters_cap_{}.spice", level.parameter_suffix())
}

// Expressions

#[derive(Clone, Debug, PartialEq)]
enum Token {
    Number(f64),
    Name(String),
    Op(char),
    Power,
    Open,
    Close,
    Comma,
}

fn suffix_scale(letters: &str) -> Option<f64> {
    let lower = letters.to_ascii_lowercase();
    if lower.is_empty() {
        return Some(1.0);
    }
    if lower.starts_with("meg") {
        return Some(1e6);
    }
    if lower.starts_with("mil") {
        return Some(25.4e-6);
    }
    Some(match lower.as_bytes()[0] {
        b't' => 1e12,
        b'g' => 1e9,
        b'k' => 1e3,
        b'm' => 1e-3,
        b'u' => 1e-6,
        b'n' => 1e-9,
        b'p' => 1e-12,
        b'f' => 1e-15,
        b'a' => 1e-18,
        _ => return None,
    })
}

/// Braces and quotes group like parentheses.
fn tokens(text: &str) -> Result<Vec<Token>> {
    let chars: Vec<char> = text.chars().collect();
    let mut out = Vec::new();
    let mut closers: Vec<char> = Vec::new();
    let mut i = 0;
    while i < chars.len() {
        let c = chars[i];
        let next = chars.get(i + 1).copied();
        if c.is_whitespace() {
            i += 1;
        } else if c.is_ascii_digit() || (c == '.' && next.is_some_and(|n| n.is_ascii_digit())) {
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_digit() || chars[i] == '.') {
                i += 1;
            }
            if i < chars.len() && (chars[i] == 'e' || chars[i] == 'E') {
                let mut j = i + 1;
                if j < chars.len() && (chars[j] == '+' || chars[j] == '-') {
                    j += 1;
                }
                if j < chars.len() && chars[j].is_ascii_digit() {
                    i = j;
                    while i < chars.len() && chars[i].is_ascii_digit() {
                        i += 1;
                    }
                }
            }
            let digits: String = chars[start..i].iter().collect();
            let value: f64 = digits.parse().map_err(|_| anyhow!("bad number {digits}"))?;
            let letters_start = i;
            while i < chars.len() && chars[i].is_ascii_alphabetic() {
                i += 1;
            }
            let letters: String = chars[letters_start..i].iter().collect();
            let scale = suffix_scale(&letters).ok_or_else(|| anyhow!("bad number {digits}{letters}"))?;
            out.push(Token::Number(value * scale));
        } else if c.is_ascii_alphabetic() || c == '_' {
            let start = i;
            while i < chars.len() && (chars[i].is_ascii_alphanumeric() || chars[i] == '_') {
                i += 1;
            }
            out.push(Token::Name(chars[start..i].iter().collect()));
        } else {
            i += 1;
            match c {
                '*' if next == Some('*') => {
                    i += 1;
                    out.push(Token::Power);
                }
                '^' => out.push(Token::Power),
                '+' | '-' | '*' | '/' => out.push(Token::Op(c)),
                ',' => out.push(Token::Comma),
                '(' | '{' => {
                    closers.push(if c == '(' { ')' } else { '}' });
                    out.push(Token::Open);
                }
                '\'' | '"' if closers.last() == Some(&c) => {
                    closers.pop();
                    out.push(Token::Close);
                }
                '\'' | '"' => {
                    closers.push(c);
                    out.push(Token::Open);
                }
                ')' | '}' => {
                    if closers.pop() != Some(c) {
                        bail!("unbalanced '{c}'");
                    }
                    out.push(Token::Close);
                }
                other => bail!("cannot read '{other}'"),
            }
        }
    }
    if let Some(open) = closers.last() {
        bail!("missing '{open}'");
    }
    Ok(out)
}

/// Parameter values and random draws seen by an expression.
trait Names {
    fn value(&self, name: &str) -> Result<f64>;
    /// Standard normal value of the `call`-th GAUSS or AGAUSS of the expression.
    fn deviate(&self, call: usize) -> f64;
}

struct Parser<'a> {
    tokens: Vec<Token>,
    position: usize,
    calls: usize,
    names: &'a dyn Names,
}

impl Parser<'_> {
    fn peek(&self) -> Option<&Token> {
        self.tokens.get(self.position)
    }

    fn next(&mut self) -> Result<Token> {
        let token = self.tokens.get(self.position).cloned().ok_or_else(|| anyhow!("expression ends early"))?;
        self.position += 1;
        Ok(token)
    }

    fn expect(&mut self, expected: Token) -> Result<()> {
        let token = self.next()?;
        ensure!(token == expected, "expected {expected:?}, found {token:?}");
        Ok(())
    }

    fn sum(&mut self) -> Result<f64> {
        let mut value = self.product()?;
        while let Some(Token::Op(op @ ('+' | '-'))) = self.peek().cloned() {
            self.position += 1;
            let right = self.product()?;
            value = if op == '+' { value + right } else { value - right };
        }
        Ok(value)
    }

    fn product(&mut self) -> Result<f64> {
        let mut value = self.unary()?;
        while let Some(Token::Op(op @ ('*' | '/'))) = self.peek().cloned() {
            self.position += 1;
            let right = self.unary()?;
            value = if op == '*' { value * right } else { value / right };
        }
        Ok(value)
    }

    fn unary(&mut self) -> Result<f64> {
        match self.peek() {
            Some(Token::Op('-')) => {
                self.position += 1;
                Ok(-self.unary()?)
            }
            Some(Token::Op('+')) => {
                self.position += 1;
                self.unary()
            }
            _ => self.power(),
        }
    }

    fn power(&mut self) -> Result<f64> {
        let base = self.primary()?;
        if self.peek() == Some(&Token::Power) {
            self.position += 1;
            let exponent = self.unary()?;
            return Ok(base.powf(exponent));
        }
        Ok(base)
    }

    fn primary(&mut self) -> Result<f64> {
        match self.next()? {
            Token::Number(value) => Ok(value),
            Token::Open => {
                let value = self.sum()?;
                self.expect(Token::Close)?;
                Ok(value)
            }
            Token::Name(name) if self.peek() == Some(&Token::Open) => self.call(&name),
            Token::Name(name) => self.names.value(&name),
            other => bail!("unexpected {other:?}"),
        }
    }

    fn call(&mut self, name: &str) -> Result<f64> {
        self.expect(Token::Open)?;
        let function = name.to_ascii_lowercase();

        // Node voltages and branch currents count as zero, which takes
        // res_xhigh_po's voltage and substrate coefficients at zero bias.
        if function == "v" || function == "i" {
            let mut depth = 1;
            while depth > 0 {
                match self.next()? {
                    Token::Open => depth += 1,
                    Token::Close => depth -= 1,
                    _ => {}
                }
            }
            return Ok(0.0);
        }

        let mut args = Vec::new();
        if self.peek() != Some(&Token::Close) {
            args.push(self.sum()?);
            while self.peek() == Some(&Token::Comma) {
                self.position += 1;
                args.push(self.sum()?);
            }
        }
        self.expect(Token::Close)?;

        let count = |n: usize| -> Result<()> {
            ensure!(args.len() == n, "{name}() takes {n} arguments, not {}", args.len());
            Ok(())
        };
        let one = |f: fn(f64) -> f64| -> Result<f64> {
            count(1)?;
            Ok(f(args[0]))
        };
        match function.as_str() {
            "min" => count(2).map(|_| args[0].min(args[1])),
            "max" => count(2).map(|_| args[0].max(args[1])),
            "pow" => count(2).map(|_| args[0].powf(args[1])),
            "floor" => one(f64::floor),
            "sqrt" => one(f64::sqrt),
            "abs" => one(f64::abs),
            "log" | "ln" => one(f64::ln),
            "log10" => one(f64::log10),
            "exp" => one(f64::exp),
            "tanh" => one(f64::tanh),
            "cosh" => one(f64::cosh),
            "gauss" | "agauss" => {
                count(3)?;
                let deviate = self.names.deviate(self.calls);
                self.calls += 1;
                let spread = args[1] / args[2] * deviate;
                Ok(if function == "gauss" { args[0] * (1.0 + spread) } else { args[0] + spread })
            }
            _ => bail!("unknown function {name}()"),
        }
    }
}

fn evaluate_names(text: &str, names: &dyn Names) -> Result<f64> {
    let mut parser = Parser { tokens: tokens(text)?, position: 0, calls: 0, names };
    ensure!(!parser.tokens.is_empty(), "empty expression");
    let value = parser.sum()?;
    if let Some(token) = parser.peek() {
        bail!("unexpected {token:?}");
    }
    ensure!(value.is_finite(), "value is {value}");
    Ok(value)
}

struct Plain<'a>(&'a dyn Fn(&str) -> Result<f64>);

impl Names for Plain<'_> {
    fn value(&self, name: &str) -> Result<f64> {
        (self.0)(name)
    }

    fn deviate(&self, _call: usize) -> f64 {
        0.0
    }
}

/// Value of a SPICE expression, with GAUSS and AGAUSS at their mean.
pub fn evaluate(text: &str, names: &dyn Fn(&str) -> Result<f64>) -> Result<f64> {
    evaluate_names(text, &Plain(names))
}

fn refers_to_voltage(text: &str) -> bool {
    let Ok(tokens) = tokens(text) else { return false };
    tokens.windows(2).any(|pair| {
        matches!(&pair[0], Token::Name(name) if name.eq_ignore_ascii_case("v") || name.eq_ignore_ascii_case("i"))
            && pair[1] == Token::Open
    })
}

// Model files

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
struct At {
    source: usize,
    line: usize,
}

/// A statement after comments are dropped and continuation lines joined, with
/// the byte offset at which each physical line starts.
struct Statement {
    text: String,
    starts: Vec<(usize, usize)>,
}

impl Statement {
    fn line_at(&self, offset: usize) -> usize {
        self.starts.iter().take_while(|(start, _)| *start <= offset).last().map_or(self.starts[0].1, |s| s.1)
    }
}

struct Source {
    name: String,
    raw: Vec<String>,
    statements: Vec<Statement>,
}

fn statements(text: &str) -> Vec<Statement> {
    let mut out: Vec<Statement> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let code = raw.split(';').next().unwrap_or("").trim();
        if code.is_empty() || code.starts_with('*') {
            continue;
        }
        if let (Some(rest), Some(last)) = (code.strip_prefix('+'), out.last_mut()) {
            last.text.push(' ');
            last.starts.push((last.text.len(), index + 1));
            last.text.push_str(rest);
            continue;
        }
        out.push(Statement { text: code.to_string(), starts: vec![(0, index + 1)] });
    }
    out
}

#[derive(Clone, Debug)]
struct Assign {
    name: String,
    text: String,
    at: At,
}

/// Splits `words name = value name = value ...` at the top level of braces,
/// parentheses and quotes into the leading words and the assignments.
fn split(statement: &Statement, source: usize) -> Result<(Vec<String>, Vec<Assign>)> {
    let text = statement.text.as_str();
    let bytes = text.as_bytes();
    let mut depth = 0i32;
    let mut quote: Option<u8> = None;
    let mut marks: Vec<(usize, usize, String)> = Vec::new();
    for (i, &c) in bytes.iter().enumerate() {
        if let Some(q) = quote {
            if c == q {
                quote = None;
            }
            continue;
        }
        match c {
            b'\'' | b'"' => quote = Some(c),
            b'(' | b'{' => depth += 1,
            b')' | b'}' => depth -= 1,
            b'=' if depth == 0 => {
                let before = i.checked_sub(1).map(|j| bytes[j]);
                let after = bytes.get(i + 1).copied();
                if matches!(before, Some(b'<' | b'>' | b'!' | b'=')) || after == Some(b'=') {
                    continue;
                }
                let end = text[..i].trim_end().len();
                let start = text[..end]
                    .rfind(|ch: char| !(ch.is_ascii_alphanumeric() || ch == '_'))
                    .map_or(0, |j| j + 1);
                ensure!(start < end, "'=' without a name");
                marks.push((start, i, text[start..end].to_string()));
            }
            _ => {}
        }
        ensure!(depth >= 0, "unbalanced parentheses");
    }
    ensure!(depth == 0 && quote.is_none(), "unbalanced parentheses or quotes");

    let head_end = marks.first().map_or(text.len(), |m| m.0);
    let words = text[..head_end].split_whitespace().map(str::to_string).collect();
    let mut assigns = Vec::new();
    for (k, (start, equals, name)) in marks.iter().enumerate() {
        let end = marks.get(k + 1).map_or(text.len(), |m| m.0);
        let value = text[equals + 1..end].trim();
        ensure!(!value.is_empty(), "{name} has no value");
        assigns.push(Assign {
            name: name.to_ascii_lowercase(),
            text: value.to_string(),
            at: At { source, line: statement.line_at(*start) },
        });
    }
    Ok((words, assigns))
}

// Scopes

#[derive(Clone, Debug)]
enum Def {
    Value(f64),
    Text(Assign),
}

struct Table {
    origin: String,
    defs: HashMap<String, Def>,
}

/// One random draw: the GAUSS or AGAUSS call `call` of the last assignment in
/// `path`. ngspice draws a parameter that calls GAUSS or AGAUSS itself afresh
/// at every reference, while any other parameter is evaluated once and shares
/// its draws with all of its users, so `path` holds the chain of references
/// only while it runs through parameters of the first kind.
#[derive(Clone, Debug, PartialEq, Eq)]
struct Site {
    path: Vec<(At, String)>,
    call: usize,
}

fn draws(text: &str) -> bool {
    let Ok(tokens) = tokens(text) else { return false };
    tokens.windows(2).any(|pair| {
        matches!(&pair[0], Token::Name(name) if name.eq_ignore_ascii_case("gauss") || name.eq_ignore_ascii_case("agauss"))
            && pair[1] == Token::Open
    })
}

/// Tables from the outermost (global) inward. With `probe` set, that one
/// random draw sits one sigma above its mean and every other at its mean.
struct Env<'m> {
    models: &'m Models,
    tables: Vec<Rc<Table>>,
    probe: Option<Site>,
    sites: RefCell<Vec<Site>>,
    paths: RefCell<Vec<Vec<(At, String)>>>,
}

struct Lookup<'e, 'm> {
    env: &'e Env<'m>,
    level: usize,
}

impl Names for Lookup<'_, '_> {
    fn value(&self, name: &str) -> Result<f64> {
        self.env.param(name, self.level)
    }

    fn deviate(&self, call: usize) -> f64 {
        let path = self.env.paths.borrow().last().cloned().unwrap_or_default();
        let site = Site { path, call };
        let hit = self.env.probe.as_ref() == Some(&site);
        let mut sites = self.env.sites.borrow_mut();
        if !sites.contains(&site) {
            sites.push(site);
        }
        if hit { 1.0 } else { 0.0 }
    }
}

impl<'m> Env<'m> {
    fn param(&self, name: &str, level: usize) -> Result<f64> {
        let key = name.to_ascii_lowercase();
        for index in (0..=level).rev() {
            match self.tables[index].defs.get(&key) {
                Some(Def::Value(value)) => return Ok(*value),
                Some(Def::Text(assign)) => return self.text(assign, index),
                None => {}
            }
        }
        let origins: Vec<&str> = self.tables[..=level].iter().rev().map(|t| t.origin.as_str()).collect();
        bail!("parameter {name} is defined in none of {}", origins.join(", "))
    }

    fn text(&self, assign: &Assign, level: usize) -> Result<f64> {
        let path = {
            let paths = self.paths.borrow();
            // a chain this deep can only be a parameter that refers to itself
            ensure!(paths.len() < 100, "parameters nest too deep at {}", assign.name);
            let step = (assign.at, assign.name.clone());
            match paths.last() {
                Some(outer) if draws(&assign.text) => outer.iter().cloned().chain([step]).collect(),
                _ => vec![step],
            }
        };
        self.paths.borrow_mut().push(path);
        let result = evaluate_names(&assign.text, &Lookup { env: self, level });
        self.paths.borrow_mut().pop();
        result.with_context(|| self.models.place(assign.at))
    }

    fn top(&self) -> usize {
        self.tables.len() - 1
    }
}

struct Element {
    words: Vec<String>,
    keys: Vec<Assign>,
    at: At,
}

impl Element {
    fn key(&self, name: &str) -> Option<&Assign> {
        self.keys.iter().find(|k| k.name == name)
    }
}

struct Subckt {
    name: String,
    nodes: Vec<String>,
    defaults: Vec<Assign>,
    elements: Vec<Element>,
    models: HashMap<String, (usize, usize)>,
}

struct Resistor {
    nodes: [String; 2],
    head: bool,
    ohm: f64,
}

pub struct Models {
    dir: PathBuf,
    sources: Vec<Source>,
    subckts: HashMap<String, (usize, usize)>,
}

impl Models {
    pub fn load(kit: Kit) -> Result<Models> {
        Models::load_dir(&kit.models_dir()?)
    }

    /// Reads every file the figures come from, so a missing one fails here.
    pub fn load_dir(dir: &Path) -> Result<Models> {
        let mut names: Vec<String> = Vec::new();
        for process in PROCESSES {
            names.push(fet_file(process));
        }
        for level in LEVELS {
            names.push(res_file(level));
            names.push(cap_file(level));
        }
        names.extend(MODEL_FILES.iter().map(|n| n.to_string()));
        names.push(FIXED_WIDTHS.to_string());

        let mut sources = Vec::new();
        let mut subckts = HashMap::new();
        for name in names {
            let path = dir.join(&name);
            let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read model file {}", path.display()))?;
            let statements = statements(&text);
            let index = sources.len();
            for (position, statement) in statements.iter().enumerate() {
                let mut words = statement.text.split_whitespace();
                if words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt"))
                    && let Some(subckt) = words.next()
                {
                    subckts.insert(subckt.to_ascii_lowercase(), (index, position));
                }
            }
            sources.push(Source { name, raw: text.lines().map(str::to_string).collect(), statements });
        }
        Ok(Models { dir: dir.to_path_buf(), sources, subckts })
    }

    fn place(&self, at: At) -> String {
        let source = &self.sources[at.source];
        let text = source.raw.get(at.line - 1).map_or("", |l| l.trim());
        format!("{} line {}: {}", source.name, at.line, text)
    }

    fn source(&self, name: &str) -> Result<usize> {
        self.sources.iter().position(|s| s.name == name).with_context(|| format!("model file {name} is not loaded"))
    }

    fn split_at(&self, source: usize, position: usize) -> Result<(Vec<String>, Vec<Assign>)> {
        let statement = &self.sources[source].statements[position];
        let at = At { source, line: statement.starts[0].1 };
        split(statement, source).with_context(|| self.place(at))
    }

    fn first_word(&self, source: usize, position: usize) -> String {
        let text = &self.sources[source].statements[position].text;
        text.split_whitespace().next().unwrap_or("").to_ascii_lowercase()
    }

    /// Global parameters at a process and res and cap level, with the corner
    /// switches of `Kit::spice_header` and MC_MM_SWITCH on for `mismatch`.
    /// Later files override earlier ones, as in the header's include order.
    fn globals(&self, process: Process, res: Level, cap: Level, mismatch: bool) -> Result<Rc<Table>> {
        let mut files = vec![fet_file(process), res_file(res), cap_file(cap)];
        files.extend(MODEL_FILES[..3].iter().map(|n| n.to_string()));
        let mut defs = HashMap::new();
        let switches = [
            ("corner_factor", 1.0),
            ("process_mc_factor", 1.0),
            ("mismatch_factor", 1.0),
            ("mc_pr_switch", 0.0),
            ("mc_mm_switch", if mismatch { 1.0 } else { 0.0 }),
        ];
        for (name, value) in switches {
            defs.insert(name.to_string(), Def::Value(value));
        }
        for file in &files {
            let source = self.source(file)?;
            let mut depth = 0;
            for position in 0..self.sources[source].statements.len() {
                match self.first_word(source, position).as_str() {
                    ".subckt" => depth += 1,
                    ".ends" => depth -= 1,
                    ".param" if depth == 0 => {
                        for assign in self.split_at(source, position)?.1 {
                            defs.insert(assign.name.clone(), Def::Text(assign));
                        }
                    }
                    _ => {}
                }
            }
        }
        let origin = files.iter().map(|f| self.dir.join(f).display().to_string()).collect::<Vec<_>>().join(", ");
        Ok(Rc::new(Table { origin, defs }))
    }

    fn subckt(&self, name: &str) -> Result<Subckt> {
        let &(source, first) = self
            .subckts
            .get(&name.to_ascii_lowercase())
            .with_context(|| format!("no subcircuit {name} in the model files under {}", self.dir.display()))?;
        let (words, defaults) = self.split_at(source, first)?;
        let mut subckt = Subckt {
            name: name.to_string(),
            nodes: words[2..].to_vec(),
            defaults,
            elements: Vec::new(),
            models: HashMap::new(),
        };
        let count = self.sources[source].statements.len();
        for position in first + 1..count {
            let word = self.first_word(source, position);
            let at = At { source, line: self.sources[source].statements[position].starts[0].1 };
            match word.as_str() {
                ".ends" => return Ok(subckt),
                ".param" => subckt.defaults.extend(self.split_at(source, position)?.1),
                ".model" => {
                    let text = &self.sources[source].statements[position].text;
                    let model = text.split_whitespace().nth(1).with_context(|| self.place(at))?;
                    subckt.models.insert(model.to_ascii_lowercase(), (source, position));
                }
                _ if word.starts_with('.') => bail!("{}: unexpected {word} in subcircuit {name}", self.place(at)),
                _ => {
                    let (words, keys) = self.split_at(source, position)?;
                    subckt.elements.push(Element { words, keys, at });
                }
            }
        }
        bail!("subcircuit {name} in {} has no .ends", self.sources[source].name)
    }

    /// Scope of one instance of `subckt`: its defaults, then the given values.
    fn instance(&self, subckt: &Subckt, outer: &Rc<Table>, given: &[(&str, f64)], probe: Option<Site>) -> Env<'_> {
        let mut defs = HashMap::new();
        for assign in &subckt.defaults {
            defs.insert(assign.name.clone(), Def::Text(assign.clone()));
        }
        for (name, value) in given {
            defs.insert(name.to_string(), Def::Value(*value));
        }
        let origin = format!("subcircuit {}", subckt.name);
        Env {
            models: self,
            tables: vec![outer.clone(), Rc::new(Table { origin, defs })],
            probe,
            sites: RefCell::new(Vec::new()),
            paths: RefCell::new(Vec::new()),
        }
    }

    /// Keys of a .model line in `subckt`, of which only `allowed` may appear.
    fn model_keys(&self, subckt: &Subckt, name: &str, allowed: &[&str]) -> Result<Vec<Assign>> {
        let &(source, position) =
            subckt.models.get(&name.to_ascii_lowercase()).with_context(|| format!("no model {name} in subcircuit {}", subckt.name))?;
        let keys = self.split_at(source, position)?.1;
        if let Some(key) = keys.iter().find(|k| !allowed.contains(&k.name.as_str())) {
            bail!("{}: model key {} is not handled", self.place(key.at), key.name);
        }
        Ok(keys)
    }

    fn resistor(&self, env: &Env, subckt: &Subckt, element: &Element, temp: f64) -> Result<Resistor> {
        let place = || self.place(element.at);
        ensure!(element.words.len() == 3 || element.words.len() == 4, "{}: expected a name, two nodes and a model", place());
        if let Some(key) = element.keys.iter().find(|k| !["r", "w", "l"].contains(&k.name.as_str())) {
            bail!("{}: resistor key {} is not handled", place(), key.name);
        }
        let model_name = element.words.get(3).with_context(|| format!("{}: resistor without a model", place()))?;
        let model = self.model_keys(subckt, model_name, &["rsh", "tc1", "tc2", "tnom"])?;
        let top = env.top();
        let model_value = |name: &str| model.iter().find(|k| k.name == name).map(|k| env.text(k, top)).transpose();

        let (ohm, behavioral) = match element.key("r") {
            Some(r) => (env.text(r, top)?, refers_to_voltage(&r.text)),
            None => {
                let rsh = model_value("rsh")?.with_context(|| format!("{}: no r and no rsh", place()))?;
                let w = element.key("w").with_context(|| format!("{}: no w", place()))?;
                let l = element.key("l").with_context(|| format!("{}: no l", place()))?;
                (rsh * env.text(l, top)? / env.text(w, top)?, false)
            }
        };

        // ngspice turns a resistor whose value refers to a node voltage into a
        // behavioural source and drops its model's temperature coefficients, so
        // we drop them too (res_xhigh_po's body).
        let factor = if behavioral {
            1.0
        } else {
            let tc1 = model_value("tc1")?.unwrap_or(0.0);
            let tc2 = model_value("tc2")?.unwrap_or(0.0);
            let tnom = model_value("tnom")?.unwrap_or(DEFAULT_TNOM);
            let dt = temp - tnom;
            1.0 + tc1 * dt + tc2 * dt * dt
        };
        Ok(Resistor {
            nodes: [element.words[1].to_ascii_lowercase(), element.words[2].to_ascii_lowercase()],
            head: model_name.to_ascii_lowercase().contains("head"),
            ohm: ohm * factor,
        })
    }

    /// Capacitance of a parasitic capacitor subcircuit instance, times its m.
    fn capacitor(&self, env: &Env, element: &Element) -> Result<f64> {
        let place = || self.place(element.at);
        let name = element.words.last().with_context(|| format!("{}: no subcircuit name", place()))?;
        let mut given = Vec::new();
        let mut m = 1.0;
        for key in &element.keys {
            let value = env.text(key, env.top())?;
            match key.name.as_str() {
                "m" => m = value,
                "w" | "l" | "mult" => given.push((key.name.as_str(), value)),
                other => bail!("{}: instance key {other} is not handled", place()),
            }
        }
        let subckt = self.subckt(name)?;
        let inner = self.instance(&subckt, &env.tables[0], &given, None);
        let mut total = 0.0;
        for element in &subckt.elements {
            ensure!(
                element.words[0].to_ascii_lowercase().starts_with('c') && element.keys.len() == 1,
                "{}: expected only capacitors with c =",
                self.place(element.at)
            );
            let c = element.key("c").with_context(|| format!("{}: no c", self.place(element.at)))?;
            total += inner.text(c, inner.top())?;
        }
        ensure!(!subckt.elements.is_empty(), "subcircuit {name} holds no capacitor");
        Ok(total * m)
    }

    /// Head, body and capacitance of one instance, with the sites of every
    /// random draw met on the way.
    fn evaluate_segment(
        &self,
        poly: Poly,
        w_um: f64,
        l_um: f64,
        corner: &Corner,
        mismatch: bool,
        probe: Option<Site>,
    ) -> Result<(Segment, Vec<Site>)> {
        ensure!(w_um > 0.0 && l_um > 0.0, "resistor size {w_um} x {l_um} um");
        let globals = self.globals(corner.process, corner.res, corner.cap, mismatch)?;
        let subckt = self.subckt(poly.name())?;
        let env = self.instance(&subckt, &globals, &[("w", w_um), ("l", l_um), ("mult", 1.0)], probe);

        let mut resistors = Vec::new();
        let mut cap_f = 0.0;
        for element in &subckt.elements {
            match element.words[0].to_ascii_lowercase().chars().next() {
                Some('r') => resistors.push(self.resistor(&env, &subckt, element, corner.temp)?),
                Some('x') => cap_f += self.capacitor(&env, element)?,
                _ => bail!("{}: element is not handled", self.place(element.at)),
            }
        }

        // the resistors must run in series from the first terminal to the second
        ensure!(subckt.nodes.len() >= 2, "subcircuit {} has fewer than two nodes", subckt.name);
        let (from, to) = (subckt.nodes[0].to_ascii_lowercase(), subckt.nodes[1].to_ascii_lowercase());
        let mut node = from;
        let mut used = vec![false; resistors.len()];
        while node != to {
            let next = (0..resistors.len()).find(|&k| !used[k] && resistors[k].nodes.contains(&node));
            let k = next.with_context(|| format!("{}: the resistors do not chain to {to}", subckt.name))?;
            used[k] = true;
            node = if resistors[k].nodes[0] == node { resistors[k].nodes[1].clone() } else { resistors[k].nodes[0].clone() };
        }
        ensure!(used.iter().all(|&u| u), "{}: not every resistor is in the series chain", subckt.name);

        let mut segment = Segment { head_ohm: 0.0, body_ohm: 0.0, cap_f };
        for resistor in &resistors {
            if resistor.head {
                segment.head_ohm += resistor.ohm;
            } else {
                segment.body_ohm += resistor.ohm;
            }
        }
        Ok((segment, env.sites.into_inner()))
    }

    /// One resistor of width `w_um` and netlisted length `l_um` (drawn + 0.16) at a corner.
    pub fn segment(&self, poly: Poly, w_um: f64, l_um: f64, corner: &Corner) -> Result<Segment> {
        Ok(self.evaluate_segment(poly, w_um, l_um, corner, false, None)?.0)
    }

    /// Relative sigma of one resistor's total resistance. Each of the model's
    /// mismatch draws is moved by one sigma on its own, and the changes are
    /// added in quadrature. res_xhigh_po's two heads refer to one parameter
    /// that calls AGAUSS, so ngspice draws them apart (see `Site`).
    pub fn segment_sigma(&self, poly: Poly, w_um: f64, l_um: f64, corner: &Corner) -> Result<f64> {
        let (base, sites) = self.evaluate_segment(poly, w_um, l_um, corner, true, None)?;
        ensure!(!sites.is_empty(), "{} has no random draw", poly.name());
        let mut variance = 0.0;
        for site in sites {
            let (moved, _) = self.evaluate_segment(poly, w_um, l_um, corner, true, Some(site))?;
            variance += (moved.ohm() - base.ohm()).powi(2);
        }
        Ok(variance.sqrt() / base.ohm())
    }

    /// Sigma in volts of the threshold shift of one device, from delvto as
    /// the model writes it.
    pub fn vth_sigma(&self, device: Device, w_um: f64, l_um: f64) -> Result<f64> {
        ensure!(w_um > 0.0 && l_um > 0.0, "device size {w_um} x {l_um} um");
        let subckt = self.subckt(device.name())?;
        let element = mos_element(&subckt)?;
        let delvto = element.key("delvto").with_context(|| format!("{}: no delvto", self.place(element.at)))?;
        let globals = self.globals(Process::Tt, Level::Nominal, Level::Nominal, true)?;
        let given = [("w", w_um), ("l", l_um), ("mult", 1.0)];

        let base_env = self.instance(&subckt, &globals, &given, None);
        let base = base_env.text(delvto, base_env.top())?;
        let sites = base_env.sites.into_inner();
        ensure!(!sites.is_empty(), "{}: delvto has no random draw", device.name());
        let mut variance = 0.0;
        for site in sites {
            let env = self.instance(&subckt, &globals, &given, Some(site));
            variance += (env.text(delvto, env.top())? - base).powi(2);
        }
        Ok(variance.sqrt())
    }

    /// Threshold sigma in volts and current-factor sigma (a fraction) of one
    /// device. Every key of the model's MOS element is evaluated with the
    /// mismatch switch on; delvto gives the threshold, mulu0 the current
    /// factor, and a draw on any other key is refused. In the combined set
    /// only delvto draws, so the current factor comes out as zero.
    pub fn mos_mismatch(&self, device: Device, w_um: f64, l_um: f64) -> Result<MosMismatch> {
        ensure!(w_um > 0.0 && l_um > 0.0, "device size {w_um} x {l_um} um");
        let subckt = self.subckt(device.name())?;
        let element = mos_element(&subckt)?;
        let globals = self.globals(Process::Tt, Level::Nominal, Level::Nominal, true)?;
        let given = [("w", w_um), ("l", l_um), ("mult", 1.0)];
        let mut beta = 0.0;
        for key in &element.keys {
            let env = self.instance(&subckt, &globals, &given, None);
            env.text(key, env.top())?;
            if env.sites.into_inner().is_empty() {
                continue;
            }
            match key.name.as_str() {
                "delvto" => {}
                "mulu0" => beta = self.key_sigma(&subckt, &globals, &given, key)?,
                other => bail!("{}: a mismatch draw on {other} is not handled", self.place(key.at)),
            }
        }
        Ok(MosMismatch { vth_v: self.vth_sigma(device, w_um, l_um)?, beta })
    }

    /// Sigma of one key's value over its draws, each moved by one sigma on its own.
    fn key_sigma(&self, subckt: &Subckt, globals: &Rc<Table>, given: &[(&str, f64)], key: &Assign) -> Result<f64> {
        let base_env = self.instance(subckt, globals, given, None);
        let base = base_env.text(key, base_env.top())?;
        let sites = base_env.sites.into_inner();
        let mut variance = 0.0;
        for site in sites {
            let env = self.instance(subckt, globals, given, Some(site));
            variance += (env.text(key, env.top())? - base).powi(2);
        }
        Ok(variance.sqrt())
    }

    fn global(&self, name: &str, res: Level, cap: Level) -> Result<f64> {
        let globals = self.globals(Process::Tt, res, cap, false)?;
        let env = Env { models: self, tables: vec![globals], probe: None, sites: RefCell::new(Vec::new()), paths: RefCell::new(Vec::new()) };
        env.param(name, 0)
    }

    pub fn sheet_ohm(&self, poly: Poly, level: Level) -> Result<f64> {
        self.global(&format!("sw_{}_rs", poly.name()), level, Level::Nominal)
    }

    /// Body mismatch coefficient (fraction times um), applied over sqrt(W L).
    pub fn mismatch(&self, poly: Poly) -> Result<f64> {
        self.global(&format!("sw_mm_{}", poly.name()), Level::Nominal, Level::Nominal)
    }

    /// Head mismatch coefficient (fraction times sqrt(um)), applied over sqrt(W).
    pub fn head_mismatch(&self) -> Result<f64> {
        self.global("sw_mm_sky130_fd_pr__res_generic_po_head", Level::Nominal, Level::Nominal)
    }

    /// Threshold mismatch coefficient in V um, before the model's geometry factors.
    pub fn vth_mismatch(&self, device: Device) -> Result<f64> {
        self.global(&format!("sw_mm_vth0_{}", device.name()), Level::Nominal, Level::Nominal)
    }

    /// Temperature coefficients of the body's model at a res level. ngspice
    /// does not apply them to res_xhigh_po (see `segment`).
    pub fn tc(&self, poly: Poly, level: Level) -> Result<Tc> {
        let globals = self.globals(Process::Tt, level, Level::Nominal, false)?;
        let subckt = self.subckt(poly.name())?;
        let env = self.instance(&subckt, &globals, &[], None);
        let body = subckt
            .elements
            .iter()
            .filter(|e| e.words[0].to_ascii_lowercase().starts_with('r') && e.words.len() == 4)
            .find(|e| !e.words[3].to_ascii_lowercase().contains("head"))
            .with_context(|| format!("no body resistor in {}", poly.name()))?;
        let model = self.model_keys(&subckt, &body.words[3], &["rsh", "tc1", "tc2", "tnom"])?;
        let value = |name: &str| -> Result<Option<f64>> {
            model.iter().find(|k| k.name == name).map(|k| env.text(k, env.top())).transpose()
        };
        Ok(Tc {
            tc1: value("tc1")?.unwrap_or(0.0),
            tc2: value("tc2")?.unwrap_or(0.0),
            tnom: value("tnom")?.unwrap_or(DEFAULT_TNOM),
        })
    }

    /// Capacitance to substrate per um2 of the resistor's capacitor model at a cap level.
    pub fn cap_per_um2(&self, level: Level) -> Result<f64> {
        let globals = self.globals(Process::Tt, Level::Nominal, level, false)?;
        let subckt = self.subckt("sky130_fd_pr__model__parasitic__cap_p2ps")?;
        let env = self.instance(&subckt, &globals, &[("w", 1.0), ("l", 1.0), ("mult", 1.0)], None);
        let mut total = 0.0;
        for element in &subckt.elements {
            let c = element.key("c").with_context(|| format!("{}: no c", self.place(element.at)))?;
            total += env.text(c, env.top())?;
        }
        ensure!(total > 0.0, "{} holds no capacitor", subckt.name);
        Ok(total)
    }

    /// The widths of the kit's fixed-width cells of `poly`, sorted.
    pub fn widths(&self, poly: Poly) -> Result<Vec<f64>> {
        let source = self.source(FIXED_WIDTHS)?;
        let prefix = format!("{}_", poly.name());
        let mut widths = Vec::new();
        for (name, &(file, _)) in &self.subckts {
            if file != source || !name.starts_with(&prefix) {
                continue;
            }
            let subckt = self.subckt(name)?;
            let element = subckt
                .elements
                .iter()
                .find(|e| e.words.last().is_some_and(|w| w.eq_ignore_ascii_case(poly.name())))
                .with_context(|| format!("{name} holds no {}", poly.name()))?;
            let w = element.key("w").with_context(|| format!("{}: no w", self.place(element.at)))?;
            let fixed = |name: &str| -> Result<f64> { bail!("{}: width refers to {name}", self.place(w.at)) };
            widths.push(evaluate(&w.text, &fixed)?);
        }
        ensure!(!widths.is_empty(), "no fixed-width {} in {}", poly.name(), FIXED_WIDTHS);
        widths.sort_by(f64::total_cmp);
        Ok(widths)
    }
}
