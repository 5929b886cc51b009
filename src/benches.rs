use crate::circuits::cf::Cell;
use std::fmt::Write;

/// Whether a device is meant to conduct in saturation when the cell is enabled: switches,
/// capacitors and the dummy copy (whose cascodes are off) are not.
pub fn saturated(role: &str) -> bool {
    !["clamp", "inverter", "capacitor", "dummy"].iter().any(|k| role.contains(k))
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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn switches_and_capacitors_need_no_saturation() {
        assert!(!saturated("power-down clamp to AVDD") && !saturated("MOS capacitor at X"));
        assert!(saturated("push-pull PMOS") && saturated("gp driver diode"));
    }
}
