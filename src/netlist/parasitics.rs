use std::collections::BTreeMap;
use std::fmt::Write;
use std::path::Path;

/// One capacitor line of an extracted netlist, in farad.
#[derive(Clone, Debug, PartialEq)]
pub struct Capacitor {
    pub name: String,
    pub nodes: [String; 2],
    pub farad: f64,
}

/// The parasitic capacitance that touches one net, with its share to each other net, largest first.
#[derive(Clone, Debug, PartialEq)]
pub struct NetCapacitance {
    pub net: String,
    pub total: f64,
    pub couplings: Vec<(String, f64)>,
}

/// Every capacitor line of a Magic or signoff extracted netlist.
pub fn read(path: &Path) -> Result<Vec<Capacitor>, String> {
    let text = std::fs::read_to_string(path).map_err(|error| format!("cannot read {}: {error}", path.display()))?;
    parse(&text).map_err(|reason| format!("{}: {reason}", path.display()))
}

pub fn parse(text: &str) -> Result<Vec<Capacitor>, String> {
    // Continuation lines join the line above them before anything is read.
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let trimmed = line.trim();
        if let Some(rest) = trimmed.strip_prefix('+') {
            let Some((_, previous)) = lines.last_mut() else {
                return Err(format!("line {} continues nothing", index + 1));
            };
            previous.push(' ');
            previous.push_str(rest);
        } else {
            lines.push((index + 1, trimmed.to_string()));
        }
    }
    if lines.iter().all(|(_, line)| line.is_empty()) {
        return Err("the netlist is empty".to_string());
    }
    let subcircuits = lines.iter().filter(|(_, line)| line.to_ascii_lowercase().starts_with(".subckt")).count();
    if subcircuits > 1 {
        return Err(format!("the netlist holds {subcircuits} subcircuits, and an extracted cell is one flat subcircuit"));
    }

    let mut capacitors = Vec::new();
    for (number, line) in &lines {
        if !line.starts_with(['C', 'c']) {
            continue;
        }
        let fields: Vec<&str> = line.split_whitespace().collect();
        let farad = match fields.as_slice() {
            [_, _, _, value] => value_of(value),
            _ => None,
        };
        let Some(farad) = farad.filter(|value| value.is_finite() && *value >= 0.0) else {
            return Err(format!("cannot read the capacitor on line {number}: \"{line}\""));
        };
        capacitors.push(Capacitor {
            name: fields[0].to_string(),
            nodes: [fields[1].to_string(), fields[2].to_string()],
            farad,
        });
    }
    if capacitors.is_empty() {
        return Err("the netlist holds no capacitor".to_string());
    }
    Ok(capacitors)
}

/// A SPICE value with an optional scale and an optional F for farad: 2.9e-14, 29.1f, 29.1fF.
fn value_of(text: &str) -> Option<f64> {
    let lower = text.to_ascii_lowercase();
    if !lower.starts_with(|character: char| character.is_ascii_digit() || matches!(character, '.' | '+' | '-')) {
        return None;
    }
    // The longest leading number, so that 1e-3p keeps its exponent and 2meg its scale.
    let split = (1..=lower.len()).rev().find(|end| lower[..*end].parse::<f64>().is_ok())?;
    let (number, suffix) = lower.split_at(split);
    let number: f64 = number.parse().ok()?;
    const SCALES: [(&str, f64); 9] = [
        ("meg", 1e6),
        ("t", 1e12),
        ("g", 1e9),
        ("k", 1e3),
        ("m", 1e-3),
        ("u", 1e-6),
        ("n", 1e-9),
        ("p", 1e-12),
        ("f", 1e-15),
    ];
    if suffix.is_empty() {
        return Some(number);
    }
    for (scale, factor) in SCALES {
        if let Some(unit) = suffix.strip_prefix(scale) {
            if unit.is_empty() || unit == "f" {
                return Some(number * factor);
            }
        }
    }
    None
}

/// The net that a node belongs to. With "rc" extraction a net's other pieces are NET__N.
fn net_of(node: &str) -> &str {
    match node.rsplit_once("__") {
        Some((net, piece)) if !net.is_empty() && !piece.is_empty() && piece.chars().all(|character| character.is_ascii_digit()) => {
            net
        }
        _ => node,
    }
}

/// For each named net, the sum of the capacitors that touch it and the share to each other net.
/// Names are matched exactly. A capacitor between two pieces of one net adds nothing.
pub fn net_capacitances(capacitors: &[Capacitor], nets: &[String]) -> Result<Vec<NetCapacitance>, String> {
    if nets.is_empty() {
        return Err("no net is named".to_string());
    }
    let mut results = Vec::new();
    for net in nets {
        let mut couplings: BTreeMap<&str, f64> = BTreeMap::new();
        let mut touched = false;
        for capacitor in capacitors {
            let [first, second] = [net_of(&capacitor.nodes[0]), net_of(&capacitor.nodes[1])];
            let other = if first == net.as_str() {
                second
            } else if second == net.as_str() {
                first
            } else {
                continue;
            };
            touched = true;
            if other != net.as_str() {
                *couplings.entry(other).or_insert(0.0) += capacitor.farad;
            }
        }
        if !touched {
            return Err(unknown_net(capacitors, net));
        }
        let mut couplings: Vec<(String, f64)> = couplings.into_iter().map(|(other, farad)| (other.to_string(), farad)).collect();
        couplings.sort_by(|a, b| b.1.total_cmp(&a.1).then_with(|| a.0.cmp(&b.0)));
        results.push(NetCapacitance {
            net: net.clone(),
            total: couplings.iter().map(|(_, farad)| farad).sum(),
            couplings,
        });
    }
    Ok(results)
}

fn unknown_net(capacitors: &[Capacitor], net: &str) -> String {
    let mut near: Vec<&str> = capacitors
        .iter()
        .flat_map(|capacitor| capacitor.nodes.iter().map(|node| net_of(node)))
        .filter(|name| name.to_ascii_lowercase().contains(&net.to_ascii_lowercase()))
        .collect();
    near.sort();
    near.dedup();
    if near.is_empty() {
        format!("no capacitor touches net {net}")
    } else {
        format!("no capacitor touches net {net}; nets of similar name: {}", near.join(", "))
    }
}

pub fn report(source: &Path, capacitors: &[Capacitor], nets: &[NetCapacitance]) -> String {
    let mut text = String::new();
    writeln!(text, "parasitic capacitance in {}, {} capacitors, in fF", source.display(), capacitors.len()).unwrap();
    for net in nets {
        writeln!(text, "\n{:24}  {:10.3}", format!("{} in all", net.net), net.total * 1e15).unwrap();
        for (other, farad) in &net.couplings {
            writeln!(text, "{:24}  {:10.3}", format!("  to {other}"), farad * 1e15).unwrap();
        }
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn values_with_and_without_a_scale() {
        for (text, value) in [
            ("2.9e-14", 2.9e-14),
            ("29.1f", 29.1e-15),
            ("29.1fF", 29.1e-15),
            ("1.5P", 1.5e-12),
            ("3e-3p", 3e-15),
            ("2meg", 2e6),
            ("7", 7.0),
        ] {
            let read = value_of(text).unwrap();
            assert!((read - value).abs() <= 1e-12 * value.abs(), "{text}: {read}");
        }
        for text in ["", "f", "1x", "1fx", "1e", "1.2.3", "abc"] {
            assert!(value_of(text).is_none(), "{text}");
        }
    }

    #[test]
    fn pieces_of_a_net_count_with_it() {
        assert_eq!(net_of("OUT__12"), "OUT");
        assert_eq!(net_of("OUT"), "OUT");
        assert_eq!(net_of("xpair_STAGE1"), "xpair_STAGE1");
        assert_eq!(net_of("OUT__a"), "OUT__a");
        assert_eq!(net_of("__3"), "__3");
    }
}
