//! Geometry checks the tiler runs on its own cells before Magic sees them.

use super::{Cell, Rect};
use anyhow::{bail, Result};
use std::collections::{BTreeSet, VecDeque};

pub const TAP_CONTACTS: [&str; 2] = ["psubdiffcont", "nsubdiffcont"];

/// Planes on which a layer conducts, for net tracing above the diffusion.
fn planes(layer: &str) -> &'static [&'static str] {
    match layer {
        "locali" => &["locali"],
        "viali" => &["locali", "metal1"],
        "metal1" => &["metal1"],
        "via1" => &["metal1", "metal2"],
        "metal2" => &["metal2"],
        "via2" => &["metal2", "metal3"],
        "metal3" => &["metal3"],
        "ndiffc" | "pdiffc" | "psubdiffcont" | "nsubdiffcont" | "polycont" | "xpolycontact" => &["locali"],
        _ => &[],
    }
}

/// True where `rects` on their own leave no path from `target` to the far outside,
/// found by a flood fill over the grid that the rectangles' edges make.
pub fn encloses(rects: &[Rect], target: &Rect) -> bool {
    if rects.is_empty() {
        return false;
    }
    let mut xs: BTreeSet<i64> = BTreeSet::new();
    let mut ys: BTreeSet<i64> = BTreeSet::new();
    for r in rects.iter().chain(std::iter::once(target)) {
        xs.extend([r.x0, r.x1]);
        ys.extend([r.y0, r.y1]);
    }
    let bound = rects.iter().fold(*target, |a, b| a.union(b)).grow(1000);
    xs.extend([bound.x0, bound.x1]);
    ys.extend([bound.y0, bound.y1]);
    let xs: Vec<i64> = xs.into_iter().collect();
    let ys: Vec<i64> = ys.into_iter().collect();
    let (nx, ny) = (xs.len() - 1, ys.len() - 1);

    let mut blocked = vec![false; nx * ny];
    for i in 0..nx {
        for j in 0..ny {
            let (cx, cy) = (xs[i] + xs[i + 1], ys[j] + ys[j + 1]);
            blocked[i * ny + j] = rects
                .iter()
                .any(|r| 2 * r.x0 <= cx && cx <= 2 * r.x1 && 2 * r.y0 <= cy && cy <= 2 * r.y1);
        }
    }

    // start from every grid cell inside the target
    let mut seen = vec![false; nx * ny];
    let mut queue = VecDeque::new();
    for i in 0..nx {
        for j in 0..ny {
            let (cx, cy) = (xs[i] + xs[i + 1], ys[j] + ys[j + 1]);
            let inside = 2 * target.x0 <= cx && cx <= 2 * target.x1 && 2 * target.y0 <= cy && cy <= 2 * target.y1;
            if inside {
                if blocked[i * ny + j] {
                    return false;
                }
                seen[i * ny + j] = true;
                queue.push_back((i, j));
            }
        }
    }
    while let Some((i, j)) = queue.pop_front() {
        if i == 0 || j == 0 || i == nx - 1 || j == ny - 1 {
            return false;
        }
        for (a, b) in [(i - 1, j), (i + 1, j), (i, j - 1), (i, j + 1)] {
            let k = a * ny + b;
            if !seen[k] && !blocked[k] {
                seen[k] = true;
                queue.push_back((a, b));
            }
        }
    }
    true
}

/// Indices of the shapes joined to a port through metal, local interconnect and contacts.
pub fn net(cell: &Cell, port: &str) -> Result<Vec<usize>> {
    let Some(label) = cell.ports.iter().find(|p| p.name == port) else {
        bail!("cell {} has no port {port}", cell.name);
    };
    let mut seen = vec![false; cell.shapes.len()];
    let mut queue: VecDeque<usize> = cell
        .shapes
        .iter()
        .enumerate()
        .filter(|(_, s)| planes(s.layer).contains(&label.layer) && s.rect.touches(&label.rect))
        .map(|(i, _)| i)
        .collect();
    if queue.is_empty() {
        bail!("port {port} of {} sits on no {} shape", cell.name, label.layer);
    }
    for &i in &queue {
        seen[i] = true;
    }
    let mut found = Vec::new();
    while let Some(i) = queue.pop_front() {
        found.push(i);
        let here = &cell.shapes[i];
        for (k, other) in cell.shapes.iter().enumerate() {
            if seen[k] || !other.rect.touches(&here.rect) {
                continue;
            }
            if planes(here.layer).iter().any(|p| planes(other.layer).contains(p)) {
                seen[k] = true;
                queue.push_back(k);
            }
        }
    }
    Ok(found)
}

/// Fails where a port's net reaches a tap through a tap contact. A wire that
/// only crosses a tap on a metal above it does not count.
pub fn clear_of_taps(cell: &Cell, port: &str) -> Result<()> {
    for i in net(cell, port)? {
        let shape = &cell.shapes[i];
        if TAP_CONTACTS.contains(&shape.layer) {
            bail!("{port} of {} reaches the tap contact {} at {}", cell.name, shape.layer, shape.rect);
        }
    }
    Ok(())
}

/// Fails unless every port named is labelled exactly once on a metal layer.
pub fn ports_on_metal(cell: &Cell, names: &[&str]) -> Result<()> {
    for name in names {
        let labels: Vec<_> = cell.ports.iter().filter(|p| p.name == *name).collect();
        if labels.len() != 1 {
            bail!("port {name} of {} has {} labels", cell.name, labels.len());
        }
        let label = labels[0];
        if !super::cell::METALS.contains(&label.layer) {
            bail!("port {name} of {} is labelled on {}, not on metal", cell.name, label.layer);
        }
        if !cell.on(label.layer).any(|r| r.contains(&label.rect)) {
            bail!("port {name} of {} has no {} under its label", cell.name, label.layer);
        }
    }
    for port in &cell.ports {
        if !names.contains(&port.name.as_str()) {
            bail!("{} labels {}, which is not a port", cell.name, port.name);
        }
    }
    Ok(())
}

/// Fails unless a closed ring on each layer surrounds every resistor body.
pub fn ring_closed(cell: &Cell, layers: &[&str]) -> Result<()> {
    let bodies: Vec<Rect> = cell.on("ppolyres").copied().collect();
    if bodies.is_empty() {
        bail!("{} has no resistor body", cell.name);
    }
    for layer in layers {
        let ring: Vec<Rect> = cell.on(layer).copied().collect();
        for body in &bodies {
            if !encloses(&ring, body) {
                bail!("no closed {layer} ring around the resistor body at {body} in {}", cell.name);
            }
        }
    }
    Ok(())
}

/// Fails unless one closed ring on each layer surrounds all resistor bodies
/// together, so that rings around single units do not pass.
pub fn one_ring_around_all(cell: &Cell, layers: &[&str]) -> Result<()> {
    let Some(all) = cell.on("ppolyres").copied().reduce(|a, b| a.union(&b)) else {
        bail!("{} has no resistor body", cell.name);
    };
    for layer in layers {
        let ring: Vec<Rect> = cell.on(layer).copied().collect();
        if !encloses(&ring, &all) {
            bail!("no closed {layer} ring around all resistor bodies ({all}) in {}", cell.name);
        }
    }
    Ok(())
}

/// Fails where two port labels sit on one net, which crashes Magic's
/// resistance extraction.
pub fn labels_apart(cell: &Cell) -> Result<()> {
    let nets: Vec<(String, Vec<usize>)> =
        cell.ports.iter().map(|p| Ok((p.name.clone(), net(cell, &p.name)?))).collect::<Result<_>>()?;
    for (i, (a, net_a)) in nets.iter().enumerate() {
        for (b, net_b) in &nets[i + 1..] {
            if let Some(shared) = net_a.iter().find(|k| net_b.contains(k)) {
                let shape = &cell.shapes[*shared];
                bail!("labels {a} and {b} of {} sit on one net ({} at {})", cell.name, shape.layer, shape.rect);
            }
        }
    }
    Ok(())
}
