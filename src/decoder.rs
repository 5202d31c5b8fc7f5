//! The thermometer decoder as a graph of inverters, NAND2 and NOR2 gates.
//!
//! Output k of an M-bit decoder is high when the input code is k or more. The
//! decoder is built one input bit at a time. With b the new top bit and x the
//! thermometer of the bits below, the outputs under the middle are b OR x, the
//! middle one is b, and those above are b AND x. A NAND2 or NOR2 gives each of
//! these in inverted form, so the levels alternate in polarity and need no
//! inverter between them: OR(b, x) is NOR(b, x) inverted or NAND(/b, /x) true,
//! and AND(b, x) is NAND(b, x) inverted or NOR(/b, /x) true. The first level
//! takes the polarity that makes the last level come out true.

use anyhow::{bail, ensure, Result};
use std::collections::HashMap;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Kind {
    Inv,
    Nand2,
    Nor2,
}

impl Kind {
    pub fn cell(self) -> &'static str {
        match self {
            Kind::Inv => "inv",
            Kind::Nand2 => "nand2",
            Kind::Nor2 => "nor2",
        }
    }
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Gate {
    pub kind: Kind,
    pub inputs: Vec<String>,
    pub output: String,
}

#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Decoder {
    pub bits: u32,
    /// In an order where every gate's inputs are driven before it.
    pub gates: Vec<Gate>,
}

pub const BITS: (u32, u32) = (2, 5);

pub fn input(bit: u32) -> String {
    format!("A{bit}")
}

pub fn output(step: usize) -> String {
    format!("T{step}")
}

struct Builder {
    gates: Vec<Gate>,
    inverted: Vec<bool>,
}

impl Builder {
    fn gate(&mut self, kind: Kind, inputs: &[&str], output: String) -> String {
        self.gates.push(Gate { kind, inputs: inputs.iter().map(|s| s.to_string()).collect(), output: output.clone() });
        output
    }

    /// Input `bit` in the given polarity, with its inverter drawn on first use.
    fn bit(&mut self, bit: u32, positive: bool) -> String {
        if positive {
            return input(bit);
        }
        let name = format!("{}_b", input(bit));
        if !self.inverted[bit as usize] {
            self.inverted[bit as usize] = true;
            self.gate(Kind::Inv, &[&input(bit)], name.clone());
        }
        name
    }
}

impl Decoder {
    pub fn new(bits: u32) -> Result<Decoder> {
        ensure!((BITS.0..=BITS.1).contains(&bits), "a decoder of {bits} bits is outside {} to {}", BITS.0, BITS.1);
        let mut b = Builder { gates: Vec::new(), inverted: vec![false; bits as usize] };
        // level m holds the thermometer of the m lowest bits, true where (bits - m) is even
        let positive = |level: u32| (bits - level) % 2 == 0;

        let mut level = vec![b.bit(0, positive(1))];
        for m in 2..=bits {
            let last = m == bits;
            let (before, now) = (positive(m - 1), positive(m));
            let half = 1usize << (m - 1);
            let top = b.bit(m - 1, before);
            let name = |step: usize| if last { output(step) } else { format!("s{m}_{step}") };
            let mut next = vec![String::new(); 2 * half - 1];
            for step in 1..half {
                let x = level[step - 1].clone();
                let (or, and) = if before { (Kind::Nor2, Kind::Nand2) } else { (Kind::Nand2, Kind::Nor2) };
                next[step - 1] = b.gate(or, &[&top, &x], name(step));
                next[half + step - 1] = b.gate(and, &[&top, &x], name(half + step));
            }
            next[half - 1] = if last {
                // the middle output gets a gate of its own rather than the input pin
                b.gate(Kind::Inv, &[&top], output(half))
            } else {
                b.bit(m - 1, now)
            };
            level = next;
        }
        Ok(Decoder { bits, gates: b.gates })
    }

    pub fn inputs(&self) -> Vec<String> {
        (0..self.bits).map(input).collect()
    }

    pub fn outputs(&self) -> Vec<String> {
        (1..1usize << self.bits).map(output).collect()
    }

    /// Every output for one input code, by walking the gates in order.
    pub fn evaluate(&self, code: usize) -> Result<Vec<bool>> {
        ensure!(code < 1 << self.bits, "code {code} is over {} bits", self.bits);
        let mut nets: HashMap<&str, bool> = HashMap::new();
        let inputs = self.inputs();
        for (bit, name) in inputs.iter().enumerate() {
            nets.insert(name, code >> bit & 1 == 1);
        }
        for gate in &self.gates {
            let mut values = Vec::with_capacity(gate.inputs.len());
            for net in &gate.inputs {
                match nets.get(net.as_str()) {
                    Some(&v) => values.push(v),
                    None => bail!("gate driving {} reads {net}, which nothing drives before it", gate.output),
                }
            }
            let value = match (gate.kind, values.as_slice()) {
                (Kind::Inv, [a]) => !a,
                (Kind::Nand2, [a, b]) => !(a & b),
                (Kind::Nor2, [a, b]) => !(a | b),
                (kind, _) => bail!("{} gate driving {} has {} inputs", kind.cell(), gate.output, values.len()),
            };
            ensure!(nets.insert(&gate.output, value).is_none(), "net {} has two drivers", gate.output);
        }
        self.outputs()
            .iter()
            .map(|name| nets.get(name.as_str()).copied().ok_or_else(|| anyhow::anyhow!("no gate drives {name}")))
            .collect()
    }
}
