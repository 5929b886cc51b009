pub mod passives;
pub mod resistor;

use anyhow::{Context, Result, bail};

pub const NFET5: &str = "sky130_fd_pr__nfet_g5v0d10v5";
pub const PFET5: &str = "sky130_fd_pr__pfet_g5v0d10v5";

/// The head of a deck that loads the kit's combined library at tt with nominal resistors and
/// capacitors, the files that signoff's runs include, for decks that tests run on their own.
pub fn combined_tt(pdk_root: &str) -> String {
    let lib = format!("{pdk_root}/sky130A/libs.tech/combined");
    let mut head = String::from(".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n");
    for f in [
        "continuous/parameters_fet_tt.spice",
        "continuous/parameters_res_nom.spice",
        "continuous/parameters_cap_nom.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        "corners/tt.spice",
        "rescap/res_typical__cap_typical.spice",
    ] {
        head.push_str(&format!(".include {lib}/{f}\n"));
    }
    head
}

/// The net that the p-substrate is: every NMOS body, every p+ tap.
pub const SUBSTRATE_NET: &str = "AVSS";

/// A GDS layer and datatype, as in libs.tech/klayout/tech/sky130A.map.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct GdsLayer {
    pub layer: i16,
    pub datatype: i16,
}

const fn gl(layer: i16, datatype: i16) -> GdsLayer {
    GdsLayer { layer, datatype }
}

/// Drawing layers (purpose 20 or 44) and label purposes (5), sky130A.map.
pub mod gds {
    use super::{GdsLayer, gl};
    pub const NWELL: GdsLayer = gl(64, 20);
    pub const DIFF: GdsLayer = gl(65, 20);
    pub const TAP: GdsLayer = gl(65, 44);
    pub const POLY: GdsLayer = gl(66, 20);
    pub const LICON: GdsLayer = gl(66, 44);
    pub const LI: GdsLayer = gl(67, 20);
    pub const MCON: GdsLayer = gl(67, 44);
    pub const MET1: GdsLayer = gl(68, 20);
    pub const VIA: GdsLayer = gl(68, 44);
    pub const MET2: GdsLayer = gl(69, 20);
    pub const VIA2: GdsLayer = gl(69, 44);
    pub const MET3: GdsLayer = gl(70, 20);
    pub const NPC: GdsLayer = gl(95, 20);
    pub const HVI: GdsLayer = gl(75, 20);
    pub const HVNTM: GdsLayer = gl(125, 20);
    pub const NSDM: GdsLayer = gl(93, 44);
    pub const PSDM: GdsLayer = gl(94, 20);
    /// Text on metal: Magic reads these as MET1TXT, MET2TXT, MET3TXT.
    pub const LI_LABEL: GdsLayer = gl(67, 5);
    pub const MET1_LABEL: GdsLayer = gl(68, 5);
    pub const MET2_LABEL: GdsLayer = gl(69, 5);
    pub const MET3_LABEL: GdsLayer = gl(70, 5);
}

/// The rules the generators draw to, in nm. Names follow the periphery rule table;
/// where Magic's sky130A.tech is stricter for the 5 V devices, its value is taken.
pub mod rules {
    /// Manufacturing grid (x.1b).
    pub const GRID: i64 = 5;

    // Thick-oxide MOS (nfet/pfet_g5v0d10v5)
    /// poly.1b for the 5 V gate.
    pub const HV_L_MIN: i64 = 500;
    /// diff/tap.2: transistor width.
    pub const W_MIN: i64 = 420;
    /// poly.8: poly past diff at the gate's ends.
    pub const POLY_ENDCAP: i64 = 130;
    /// poly.7 is 250; drawn wider so that a licon fits at licon.11 from the gate.
    pub const SD_W: i64 = 320;
    /// poly.4 is 75; the bar that joins fingers sits this far above diff, so that its
    /// contact keeps licon.14 (190) and licon.9 + psdm.5a (235) from the diffusion.
    pub const BAR_GAP: i64 = 185;
    /// licon 170 + 2 x licon.8 (50).
    pub const BAR_H: i64 = 270;

    // Contacts and their enclosures
    pub const LICON: i64 = 170;
    /// licon.2
    pub const LICON_SPACE: i64 = 170;
    /// licon.5c (60) with a margin; also licon.7 (120) on taps.
    pub const DIFF_ENC_LICON: i64 = 80;
    pub const TAP_ENC_LICON: i64 = 120;
    /// licon.15: npc enclosure of a poly contact.
    pub const NPC_ENC_LICON: i64 = 100;
    /// li.5, in one direction.
    pub const LI_ENC_LICON: i64 = 80;
    /// li.6 is 0.0561 um2; each li strip is kept at least this long at 170 wide.
    pub const LI_MIN_LEN: i64 = 360;
    pub const MCON: i64 = 170;
    /// ct.2
    pub const MCON_SPACE: i64 = 190;
    /// m1.4 (30) and m1.5 (60, one direction).
    pub const M1_ENC_MCON: i64 = 45;
    pub const M1_ENC_MCON_END: i64 = 60;
    pub const VIA1: i64 = 150;
    /// via.4a (55), via.5a (85) in one direction; m2.4 (55), m2.5 (85).
    pub const M1_ENC_VIA_END: i64 = 85;
    pub const M2_ENC_VIA_END: i64 = 85;

    // Metal
    /// Stub width: mcon + 2 x 45, which also keeps via.4a (55) around a via1.
    pub const STUB_W: i64 = 260;
    pub const M1_SPACE: i64 = 140;
    pub const TRACK_W: i64 = 300;
    /// m2.2 is 140.
    pub const TRACK_SPACE: i64 = 160;

    // Taps, wells and implants
    /// A tap strip: licon + 2 x licon.7.
    pub const TAP_W: i64 = 410;
    /// diff/tap.15b (370) for n-diff to p-tap; also clears 2 x nsd/psd.5 (125) of implant.
    pub const DIFF_TAP_SPACE: i64 = 400;
    /// nsdm/psdm enclosure of diff and tap (nsd.5a, psd.5a: 125), on the 5 nm grid.
    pub const IMPLANT_ENC: i64 = 130;
    /// hvntm.3 (185).
    pub const HVNTM_ENC: i64 = 185;
    /// diff/tap.17, 19 (330) for hv p-diff and n-tap in the nwell.
    pub const NWELL_ENC: i64 = 400;
    /// Between two device groups' taps: keeps nwell.8 (2.0 um hv nwell to hv nwell) with
    /// NWELL_ENC on both sides, and diff/tap.20 (760) from an n-well's diffusion to a p-tap.
    pub const GROUP_GAP: i64 = 3000;
    /// hvi around all thick-oxide diffusion and wells (hvi.4 is 180).
    pub const HVI_ENC: i64 = 500;
    /// Between the devices' highest metal and the first channel track.
    pub const CHANNEL_GAP: i64 = 400;
    /// From a channel's top track to the next row's tap rail: keeps nwell.8 (2.0 um)
    /// between the rows' wells.
    pub const ROW_GAP: i64 = 2000;
    /// via2.1a; m2 encloses it by via2.4 (40) across a track.
    pub const VIA2: i64 = 200;
    /// Vertical met3 strap joining one net's tracks in several rows: via2 + 2 x 70 (m3.4: 65).
    pub const STRAP_W: i64 = 340;
    /// m3.2 is 300.
    pub const STRAP_SPACE: i64 = 360;
    /// Metal past a via2 at a track's or a strap's end (via2.5: 85).
    pub const VIA2_END: i64 = 100;
}

/// The statements between `.subckt name` and `.ends`, with continuations joined and comments dropped.
pub fn subcircuit_statements(text: &str, name: &str) -> Result<Vec<String>> {
    let mut statements: Vec<String> = Vec::new();
    let mut inside = false;
    let mut found = false;
    for raw in text.lines() {
        let line = raw.split(';').next().unwrap_or("").trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        let lower = line.to_ascii_lowercase();
        let mut words = lower.split_whitespace();
        let first = words.next().unwrap_or("");
        if first == ".subckt" {
            if inside {
                bail!("subcircuit {name} has no .ends");
            }
            if words.next() == Some(name) {
                if found {
                    bail!("subcircuit {name} is defined twice");
                }
                inside = true;
                found = true;
                statements.push(line.to_string());
            }
            continue;
        }
        if !inside {
            continue;
        }
        if first == ".ends" {
            inside = false;
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            let last =
                statements.last_mut().with_context(|| format!("{name}: a continuation line has no statement"))?;
            last.push(' ');
            last.push_str(rest.trim());
        } else {
            statements.push(line.to_string());
        }
    }
    if !found {
        bail!("no subcircuit {name}");
    }
    if inside {
        bail!("subcircuit {name} has no .ends");
    }
    Ok(statements)
}
