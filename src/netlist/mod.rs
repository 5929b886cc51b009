use std::fmt::Write;

/// The two thick-oxide devices that the followers use.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub enum MosKind {
    /// sky130_fd_pr__nfet_g5v0d10v5
    Nfet5,
    /// sky130_fd_pr__pfet_g5v0d10v5
    Pfet5,
}

impl MosKind {
    pub fn model(self) -> &'static str {
        match self {
            MosKind::Nfet5 => crate::sky130::NFET5,
            MosKind::Pfet5 => crate::sky130::PFET5,
        }
    }
    pub fn is_p(self) -> bool {
        self == MosKind::Pfet5
    }
}

/// One MOS device. `w` is the total width over all fingers in um, as the kit's
/// models read it with ngbehavior=hsa; one finger is `w / nf` wide.
#[derive(Clone, Debug, PartialEq)]
pub struct Mos {
    pub name: String,
    pub kind: MosKind,
    pub d: String,
    pub g: String,
    pub s: String,
    pub b: String,
    pub w: f64,
    pub l: f64,
    pub nf: u32,
    /// What the device is for (mirror, cascode, pair, switch...), for the design table.
    pub role: String,
    /// Design drain current in uA; none for switches, capacitors and devices meant to be off.
    pub id_ua: Option<f64>,
}

impl Mos {
    /// A device of `nf` fingers, `w` the total width in um, with no design current.
    #[allow(clippy::too_many_arguments)]
    pub fn new(name: &str, kind: MosKind, d: &str, g: &str, s: &str, b: &str, w: f64, l: f64, nf: u32, role: &str) -> Mos {
        Mos { name: name.into(), kind, d: d.into(), g: g.into(), s: s.into(), b: b.into(), w, l, nf, role: role.into(), id_ua: None }
    }

    pub fn finger_w(&self) -> f64 {
        self.w / self.nf as f64
    }
}

/// A subcircuit made of kit devices only.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Mos>,
}

impl Subckt {
    /// Every net, ports first, then inner nets in the order devices name them.
    pub fn nets(&self) -> Vec<String> {
        let mut out: Vec<String> = self.ports.clone();
        for d in &self.devices {
            for n in [&d.d, &d.g, &d.s, &d.b] {
                if !out.contains(n) {
                    out.push(n.clone());
                }
            }
        }
        out
    }
}

/// An instance of a subcircuit: its name (with the X), its nets in the cell's port order, the cell
/// and the instance parameters.
#[derive(Clone, Debug, PartialEq)]
pub struct Instance {
    pub name: String,
    pub nets: Vec<String>,
    pub cell: String,
    pub params: Vec<(&'static str, String)>,
}

impl Instance {
    pub fn new(name: &str, nets: &[&str], cell: &str) -> Instance {
        Instance { name: name.into(), nets: nets.iter().map(|n| n.to_string()).collect(), cell: cell.into(), params: vec![] }
    }

    pub fn line(&self) -> String {
        let mut o = format!("{} {} {}", self.name, self.nets.join(" "), self.cell);
        for (key, value) in &self.params {
            write!(o, " {key} = {value}").unwrap();
        }
        o
    }
}

/// A cell made of instances: a block's top cell.
#[derive(Clone, Debug, Default, PartialEq)]
pub struct Block {
    pub name: String,
    pub ports: Vec<String>,
    pub instances: Vec<Instance>,
}

impl Block {
    pub fn spice(&self) -> String {
        let mut o = format!(".subckt {} {}\n", self.name, self.ports.join(" "));
        for i in &self.instances {
            o.push_str(&i.line());
            o.push('\n');
        }
        writeln!(o, ".ends {}", self.name).unwrap();
        o
    }

    pub fn instance(&self, name: &str) -> Option<&Instance> {
        self.instances.iter().find(|i| i.name == name)
    }
}

/// Formats a length in um the way the kit's netlists do: no trailing zeros, at most 3 decimals.
pub fn um(v: f64) -> String {
    let s = format!("{:.3}", v);
    let s = s.trim_end_matches('0').trim_end_matches('.');
    s.to_string()
}

/// Writes one subcircuit. `generator` names what wrote it, for the first line of a view.
pub fn write_spice(c: &Subckt) -> String {
    let mut o = String::new();
    writeln!(o, ".subckt {} {}", c.name, c.ports.join(" ")).unwrap();
    for d in &c.devices {
        writeln!(
            o,
            "X{} {} {} {} {} {} L={} W={} nf={} m=1",
            d.name,
            d.d,
            d.g,
            d.s,
            d.b,
            d.kind.model(),
            um(d.l),
            um(d.w),
            d.nf
        )
        .unwrap();
    }
    writeln!(o, ".ends {}", c.name).unwrap();
    o
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn lengths_print_plainly() {
        assert_eq!(um(1.0), "1");
        assert_eq!(um(0.5), "0.5");
        assert_eq!(um(12.345), "12.345");
    }
}
