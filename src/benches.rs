use crate::circuits::cf::Cell;
use anyhow::{Result, bail};
use std::fmt::Write;

/// Marker lines of a deck that `with_nodesets` fills: one in the netlist, one in the control block.
pub const NODESET_LINES: &str = "* @nodeset lines";
pub const NODESET_NETS: &str = "* @nodeset nets";

/// Whether a device is meant to conduct in saturation when the cell is enabled: switches,
/// capacitors, the dummy copy (whose cascodes are off), resistors in triode and the start-up
/// devices (off, or a pull-up in triode, once the bias runs) are not.
pub fn saturated(role: &str) -> bool {
    !["clamp", "inverter", "capacitor", "dummy", "triode", "start-up"].iter().any(|k| role.contains(k))
}

/// Every cell enabled as instance XS1, XS2, ... on its own AVDD and IBIAS sources, X open, every
/// output held at 1.5 V by its own source.
pub fn enabled_fixture(cells: &[Cell], vdd: &str, ibias: &str) -> String {
    let mut o = String::new();
    writeln!(o, "VREF vref 0 1.5\nVEN en 0 {vdd}").unwrap();
    for (k, cell) in cells.iter().enumerate() {
        let k = k + 1;
        let zs: Vec<String> = (1..=cell.outputs.len()).map(|i| format!("z{i}_s{k}")).collect();
        writeln!(o, "VDD_S{k} avdd_s{k} 0 {vdd}\nIB_S{k} 0 ibias_s{k} {ibias}").unwrap();
        writeln!(o, "XS{k} avdd_s{k} 0 en ibias_s{k} vref x_s{k} {} {}", zs.join(" "), cell.subckt.name).unwrap();
        for (i, z) in zs.iter().enumerate() {
            writeln!(o, "VZ{}_S{k} {z} 0 1.5", i + 1).unwrap();
        }
    }
    o
}

/// The biquad's instance in a check's deck.
pub const BIQUAD_INSTANCE: &str = "x1";

/// One instance of the biquad with AVDD and DVDD at `vdd`, EN at `en`, no current into IIN and
/// every output held at 1.5 V by its own source. `ports` are the biquad's, as its netlist lists them.
pub fn biquad_fixture(ports: &[String], vdd: f64, en: f64) -> Result<String> {
    if ports.iter().map(String::as_str).ne(crate::circuits::biquad::PORTS) {
        bail!("the biquad's ports are {}, the generator's {}", ports.join(" "), crate::circuits::biquad::PORTS.join(" "));
    }
    let mut o = String::new();
    writeln!(o, "VDD avdd 0 {vdd}\nVDVDD dvdd 0 {vdd}\nVEN en 0 {en}\nIIN 0 iin 0").unwrap();
    let nodes: Vec<String> = ports.iter().map(|p| biquad_node(p)).collect();
    writeln!(o, "{} {} {}", BIQUAD_INSTANCE.to_uppercase(), nodes.join(" "), crate::circuits::biquad::NAME).unwrap();
    for p in ["ILP", "IBP", "IHP"] {
        writeln!(o, "V{} {} 0 1.5", &p[1..], biquad_node(p)).unwrap();
    }
    Ok(o)
}

/// The deck's node on a port of the biquad.
pub fn biquad_node(port: &str) -> String {
    match port {
        "AVSS" | "DVSS" => "0".into(),
        p => p.to_ascii_lowercase(),
    }
}

/// `deck` with a nodeset on every inner net of each follower instance: at NODESET_LINES the lines
/// `.param nsK=0` and `.nodeset v(xN.net)={nsK}`, at NODESET_NETS the control line `set nodeset_nets
/// = ( ... )` naming the same nets in the same order. The deck sets each nsK to its first operating
/// point's solution and resets, so that every later analysis starts from that point. An instance is
/// a line `XN ... cell` whose last word names one of `cells`.
pub fn with_nodesets(deck: &str, cells: &[Cell]) -> Result<String> {
    check_markers(deck)?;
    let mut nets = Vec::new();
    for line in deck.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let (Some(first), Some(last)) = (words.first(), words.last()) else { continue };
        if !first.to_ascii_lowercase().starts_with('x') || words.len() < 2 {
            continue;
        }
        let Some(cell) = cells.iter().find(|c| c.subckt.name.eq_ignore_ascii_case(last)) else { continue };
        let ports = cell.subckt.ports.len();
        if words.len() != ports + 2 {
            bail!("instance {first} of {last}: {} nets, the cell has {ports} ports", words.len() - 2);
        }
        let instance = first.to_ascii_lowercase();
        nets.extend(cell.subckt.nets()[ports..].iter().map(|n| format!("{instance}.{}", n.to_ascii_lowercase())));
    }
    if nets.is_empty() {
        bail!("the deck holds no instance of {}", cells.iter().map(|c| c.subckt.name.as_str()).collect::<Vec<_>>().join(", "));
    }
    Ok(fill(deck, &nets))
}

/// As `with_nodesets`, for a cell of subcells: `nets` are every net inside `cell` as ngspice names
/// them under an instance (`b`, `xcf1.gn`), and each instance of `cell` in the deck gets them all.
pub fn with_instance_nodesets(deck: &str, cell: &str, nets: &[String]) -> Result<String> {
    check_markers(deck)?;
    if nets.is_empty() {
        bail!("no inner nets of {cell}");
    }
    let mut all = Vec::new();
    for line in deck.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        let (Some(first), Some(last)) = (words.first(), words.last()) else { continue };
        if words.len() >= 2 && first.to_ascii_lowercase().starts_with('x') && last.eq_ignore_ascii_case(cell) {
            let instance = first.to_ascii_lowercase();
            all.extend(nets.iter().map(|n| format!("{instance}.{}", n.to_ascii_lowercase())));
        }
    }
    if all.is_empty() {
        bail!("the deck holds no instance of {cell}");
    }
    Ok(fill(deck, &all))
}

fn check_markers(deck: &str) -> Result<()> {
    for marker in [NODESET_LINES, NODESET_NETS] {
        let count = deck.lines().filter(|l| l.trim() == marker).count();
        if count != 1 {
            bail!("the deck has {count} lines '{marker}', expected one");
        }
    }
    Ok(())
}

/// The deck with the nodeset lines and the control block's list of `nets` in place of the markers.
fn fill(deck: &str, nets: &[String]) -> String {
    let mut lines = String::new();
    for (k, chunk) in nets.chunks(12).enumerate() {
        let params: Vec<String> = (0..chunk.len()).map(|i| format!("ns{}=0", 12 * k + i + 1)).collect();
        writeln!(lines, ".param {}", params.join(" ")).unwrap();
    }
    for (k, net) in nets.iter().enumerate() {
        writeln!(lines, ".nodeset v({net})={{ns{}}}", k + 1).unwrap();
    }
    let list = format!("set nodeset_nets = ( {} )\n", nets.join(" "));
    let mut out = String::new();
    for line in deck.lines() {
        match line.trim() {
            NODESET_LINES => out.push_str(&lines),
            NODESET_NETS => out.push_str(&list),
            _ => {
                out.push_str(line);
                out.push('\n');
            }
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::circuits::cf::{Sizes, cells};

    #[test]
    fn switches_and_capacitors_need_no_saturation() {
        assert!(!saturated("power-down clamp to AVDD") && !saturated("MOS capacitor at X"));
        assert!(saturated("push-pull PMOS") && saturated("gp driver diode"));
        assert!(!saturated("reference resistor, triode, rising gate") && !saturated("start-up kick"));
    }

    #[test]
    fn nodesets_name_every_inner_net_of_each_instance_once() {
        let cells = cells(&Sizes::default()).unwrap();
        let deck = format!(
            "t\n{NODESET_LINES}\nX1 a 0 en ib vref x z1 z2 cf1\nX3 a 0 en ib vref x z1 z2 z3 cf3\n.control\n{NODESET_NETS}\nop\n.endc\n.end\n"
        );
        let out = with_nodesets(&deck, &cells).unwrap();
        let inner = |c: &Cell| c.subckt.nets().len() - c.subckt.ports.len();
        let count = inner(&cells[0]) + inner(&cells[2]);
        assert_eq!(out.matches(".nodeset v(").count(), count);
        assert!(out.contains(".nodeset v(x1.vcn)={ns") && out.contains(".nodeset v(x3.gnm_z2)={ns"));
        assert!(!out.contains("v(x2.") && !out.contains("x1.avdd") && !out.contains("x1.z1 "));
        assert!(out.contains(&format!(".nodeset v(x3.{})={{ns{count}}}\n", cells[2].subckt.nets().last().unwrap().to_lowercase())));
        let list = out.lines().find(|l| l.starts_with("set nodeset_nets = ( ")).unwrap();
        assert_eq!(list.split_whitespace().count(), count + 5);
        let params: usize = out.lines().filter(|l| l.starts_with(".param ns")).map(|l| l.split_whitespace().count() - 1).sum();
        assert_eq!(params, count);
        assert!(out.find(".nodeset").unwrap() < out.find(".control").unwrap());
        assert!(out.find("set nodeset_nets").unwrap() > out.find(".control").unwrap());
    }

    #[test]
    fn nodesets_refuse_a_deck_without_its_markers_or_instances() {
        let cells = cells(&Sizes::default()).unwrap();
        let x = "X1 a 0 en ib vref x z1 z2 cf1\n";
        assert!(with_nodesets(&format!("t\n{x}{NODESET_NETS}\n"), &cells).is_err(), "no line marker");
        assert!(with_nodesets(&format!("t\n{NODESET_LINES}\n{x}"), &cells).is_err(), "no net marker");
        let twice = format!("t\n{NODESET_LINES}\n{NODESET_LINES}\n{x}{NODESET_NETS}\n");
        assert!(with_nodesets(&twice, &cells).is_err(), "a marker twice");
        assert!(with_nodesets(&format!("t\n{NODESET_LINES}\n{NODESET_NETS}\n"), &cells).is_err(), "no instance");
        let short = format!("t\n{NODESET_LINES}\nX1 a 0 en ib vref x z1 cf1\n{NODESET_NETS}\n");
        assert!(with_nodesets(&short, &cells).is_err(), "an instance with a port missing");
    }

    #[test]
    fn nodesets_under_a_cell_of_subcells() {
        let nets: Vec<String> = ["b", "xcf1.gn"].iter().map(|n| n.to_string()).collect();
        let deck = format!("t\n{NODESET_LINES}\nX1 a b c biquad\n.control\n{NODESET_NETS}\n.endc\n");
        let out = with_instance_nodesets(&deck, "biquad", &nets).unwrap();
        assert!(out.contains(".param ns1=0 ns2=0\n.nodeset v(x1.b)={ns1}\n.nodeset v(x1.xcf1.gn)={ns2}\n"));
        assert!(out.contains("set nodeset_nets = ( x1.b x1.xcf1.gn )\n"));
        assert!(with_instance_nodesets(&deck, "cf1", &nets).is_err(), "no instance");
        assert!(with_instance_nodesets(&deck, "biquad", &[]).is_err(), "no nets");
        assert!(with_instance_nodesets(&deck.replace(NODESET_NETS, ""), "biquad", &nets).is_err(), "a marker missing");
    }
}
