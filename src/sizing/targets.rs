use crate::netlist::MosKind;
use anyhow::{Context, Result, bail};
use serde::Deserialize;
use std::path::Path;

/// The sizing targets of one cell family: the condition the tables are read at and one role per
/// size key of the cell.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Targets {
    pub name: String,
    pub corner: String,
    pub temp_c: f64,
    /// The limits row whose sigma the copies are sized for, and how many sigma its draws span.
    pub offset_row: String,
    pub offset_draws_sigma: f64,
    pub role: Vec<Role>,
}

/// One size key: its device kind, the current it carries, and either a gm/ID or a Vgs target.
#[derive(Clone, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Role {
    pub key: String,
    pub kind: String,
    pub current: String,
    pub gm_id: Option<f64>,
    pub vgs_v: Option<f64>,
    pub l_um: Option<f64>,
    #[serde(default)]
    pub l_from_offset: bool,
    pub fingers: u32,
    pub vds_v: f64,
    pub why: String,
}

/// The currents a role may name, as the follower's bias plan gives them.
pub const CURRENTS: [&str; 4] = ["iq", "pair_p", "pair_n", "unit"];

impl Role {
    pub fn mos_kind(&self) -> MosKind {
        if self.kind == "pfet" { MosKind::Pfet5 } else { MosKind::Nfet5 }
    }

    fn validate(&self) -> Result<()> {
        let k = &self.key;
        if self.kind != "nfet" && self.kind != "pfet" {
            bail!("role {k}: kind {:?} is neither nfet nor pfet", self.kind);
        }
        if !CURRENTS.contains(&self.current.as_str()) {
            bail!("role {k}: current {:?} is not one of {CURRENTS:?}", self.current);
        }
        match (self.gm_id, self.vgs_v) {
            (Some(g), None) if g.is_finite() && g > 0.0 => {}
            (None, Some(v)) if v.is_finite() && v > 0.0 => {}
            (Some(_), Some(_)) => bail!("role {k}: give gm_id or vgs_v, not both"),
            (None, None) => bail!("role {k}: no gm_id and no vgs_v"),
            _ => bail!("role {k}: the target is no positive number"),
        }
        match (self.l_um, self.l_from_offset) {
            (Some(l), false) if l.is_finite() && l > 0.0 => {}
            (None, true) if self.gm_id.is_some() => {}
            (None, true) => bail!("role {k}: l_from_offset needs a gm_id target"),
            (Some(_), true) => bail!("role {k}: give l_um or l_from_offset, not both"),
            (None, false) => bail!("role {k}: no l_um"),
            _ => bail!("role {k}: l_um is no positive number"),
        }
        if self.fingers == 0 {
            bail!("role {k}: fingers must be at least 1");
        }
        if !(self.vds_v.is_finite() && self.vds_v > 0.0) {
            bail!("role {k}: vds_v is no positive number");
        }
        Ok(())
    }
}

impl Targets {
    pub fn parse(text: &str) -> Result<Targets> {
        let t: Targets = toml::from_str(text)?;
        if !(t.offset_draws_sigma.is_finite() && t.offset_draws_sigma > 0.0) {
            bail!("key offset_draws_sigma: {} is no positive number", t.offset_draws_sigma);
        }
        let mut seen = std::collections::BTreeSet::new();
        for r in &t.role {
            r.validate()?;
            if !seen.insert(r.key.clone()) {
                bail!("role {} is given twice", r.key);
            }
        }
        let offset: Vec<&Role> = t.role.iter().filter(|r| r.l_from_offset).collect();
        if !offset.is_empty() && !offset.iter().any(|r| r.kind == "pfet") | !offset.iter().any(|r| r.kind == "nfet") {
            bail!("l_from_offset sizes a push-pull: it needs a pfet and an nfet role");
        }
        Ok(t)
    }

    pub fn load(path: &Path) -> Result<Targets> {
        let text = std::fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
        Targets::parse(&text).with_context(|| format!("{}: not a valid table of sizing targets", path.display()))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const CASE: &str = "name = \"cf\"\ncorner = \"tt\"\ntemp_c = 27.0\noffset_row = \"iz_offset_mc\"\noffset_draws_sigma = 3.5\n\n\
        [[role]]\nkey = \"p\"\nkind = \"pfet\"\ncurrent = \"iq\"\ngm_id = 5.9\nl_from_offset = true\nfingers = 2\nvds_v = 0.3\nwhy = \"copy\"\n\n\
        [[role]]\nkey = \"n\"\nkind = \"nfet\"\ncurrent = \"iq\"\ngm_id = 7.2\nl_from_offset = true\nfingers = 2\nvds_v = 0.3\nwhy = \"copy\"\n\n\
        [[role]]\nkey = \"vcn\"\nkind = \"nfet\"\ncurrent = \"unit\"\nvgs_v = 1.285\nl_um = 4.0\nfingers = 1\nvds_v = 1.5\nwhy = \"level\"\n";

    fn error(text: &str) -> String {
        format!("{:#}", Targets::parse(text).unwrap_err())
    }

    #[test]
    fn reads_the_case() {
        let t = Targets::parse(CASE).unwrap();
        assert_eq!(t.role.len(), 3);
        assert_eq!(t.role[0].mos_kind(), MosKind::Pfet5);
        assert_eq!(t.role[2].vgs_v, Some(1.285));
    }

    #[test]
    fn bad_targets_fail() {
        assert!(error(&CASE.replace("kind = \"pfet\"", "kind = \"nokit\"")).contains("role p"));
        assert!(error(&CASE.replace("current = \"unit\"", "current = \"huge\"")).contains("role vcn"));
        assert!(error(&CASE.replace("vgs_v = 1.285", "vgs_v = 1.285\ngm_id = 3.0")).contains("not both"));
        assert!(error(&CASE.replace("gm_id = 7.2\n", "")).contains("role n"));
        assert!(error(&CASE.replace("gm_id = 7.2", "gm_id = -7.2")).contains("role n"));
        assert!(error(&CASE.replace("l_um = 4.0\n", "")).contains("no l_um"));
        assert!(error(&CASE.replace("l_um = 4.0", "l_um = 4.0\nl_from_offset = true")).contains("role vcn"));
        assert!(error(&CASE.replace("fingers = 1", "fingers = 0")).contains("fingers"));
        assert!(error(&CASE.replace("key = \"n\"", "key = \"p\"")).contains("twice"));
        assert!(error(&CASE.replace("key = \"n\"\nkind = \"nfet\"", "key = \"n\"\nkind = \"pfet\"")).contains("push-pull"));
        assert!(error(&CASE.replace("offset_draws_sigma = 3.5", "offset_draws_sigma = 0")).contains("offset_draws_sigma"));
        assert!(error(&CASE.replace("vds_v = 0.3\nwhy = \"copy\"\n\n[[role]]\nkey = \"n\"", "why = \"copy\"\n\n[[role]]\nkey = \"n\"")).contains("vds_v"));
        assert!(error(&format!("{CASE}width = 3\n")).contains("width"));
    }
}
