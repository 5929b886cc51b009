use super::geom::{Rect, Shape, cuts, snap_um};
use crate::netlist::Mos;
use crate::sky130::gds;
use crate::sky130::rules::*;
use anyhow::{Result, bail};

/// Where a terminal's met1 stub starts: its centre x and its lowest y. The stub is
/// STUB_W wide and runs up from there into the channel.
#[derive(Clone, Debug, PartialEq)]
pub struct Terminal {
    pub net: String,
    pub cx: i64,
    pub y0: i64,
}

/// A device drawn with its diffusion's lower left corner at the origin given.
pub struct DrawnMos {
    pub shapes: Vec<Shape>,
    pub terminals: Vec<Terminal>,
    /// The diffusion's outline.
    pub diff: Rect,
    /// The top of the gate contact's metal.
    pub top: i64,
}

/// Sizes in nm on the grid: finger width, length.
pub fn sizes(m: &Mos) -> Result<(i64, i64)> {
    if m.nf == 0 {
        bail!("device {}: nf = 0", m.name);
    }
    let wf = snap_um(m.finger_w());
    let l = snap_um(m.l);
    if wf < W_MIN {
        bail!(
            "device {}: finger width {} um (W = {} um over nf = {}) is under the minimum 0.42 um",
            m.name,
            m.finger_w(),
            m.w,
            m.nf
        );
    }
    if l < HV_L_MIN {
        bail!(
            "device {}: L = {} um is under the 5 V device's minimum 0.5 um",
            m.name,
            m.l
        );
    }
    Ok((wf, l))
}

/// Width of the diffusion of a device, in nm.
pub fn diff_width(nf: u32, l: i64) -> i64 {
    nf as i64 * l + (nf as i64 + 1) * SD_W
}

/// One thick-oxide MOS with fingers: gates vertical, diffusion horizontal, a poly bar above the
/// diffusion joining the gates, contacted once. Every source and drain strip is contacted full
/// height on li and mcon; the router draws the stubs above them.
pub fn draw_mos(m: &Mos, x0: i64, yb: i64) -> Result<DrawnMos> {
    let (wf, l) = sizes(m)?;
    let nf = m.nf as i64;
    let p = m.kind.is_p();
    let mut sh = Vec::new();
    let mut add = |layer, rect: Rect, net: Option<&str>| {
        sh.push(Shape {
            layer,
            rect,
            net: net.map(str::to_string),
        })
    };
    let diff = Rect::new(x0, yb, x0 + diff_width(m.nf, l), yb + wf);
    add(gds::DIFF, diff, None);
    add(
        if p { gds::PSDM } else { gds::NSDM },
        diff.grow(IMPLANT_ENC),
        None,
    );
    if !p {
        add(gds::HVNTM, diff.grow(HVNTM_ENC), None);
    }

    // Gates and the bar that joins them
    let bar_y0 = diff.y1 + BAR_GAP;
    let bar_y1 = bar_y0 + BAR_H;
    let gate_x = |i: i64| x0 + SD_W + i * (l + SD_W);
    for i in 0..nf {
        let gx = gate_x(i);
        add(
            gds::POLY,
            Rect::new(gx, diff.y0 - POLY_ENDCAP, gx + l, bar_y1),
            Some(&m.g),
        );
    }
    add(
        gds::POLY,
        Rect::new(gate_x(0), bar_y0, gate_x(nf - 1) + l, bar_y1),
        Some(&m.g),
    );

    // Gate contact over the first finger: licon with licon.8 (50) in y and >= 80 in x
    let gcx = gate_x(0) + (l / 2) / GRID * GRID;
    let lc = Rect::new(
        gcx - LICON / 2,
        bar_y0 + 50,
        gcx + LICON / 2,
        bar_y0 + 50 + LICON,
    );
    add(gds::LICON, lc, None);
    add(gds::NPC, lc.grow(NPC_ENC_LICON), None);
    let gli = Rect::new(
        lc.x0 - LI_ENC_LICON,
        lc.y0 - 10,
        lc.x1 + LI_ENC_LICON,
        lc.y1 + 10,
    );
    add(gds::LI, gli, Some(&m.g));
    let mc = Rect::new(lc.x0, lc.y0, lc.x1, lc.y1);
    add(gds::MCON, mc, None);
    let mut terminals = vec![Terminal {
        net: m.g.clone(),
        cx: (mc.x0 + mc.x1) / 2,
        y0: mc.y0 - M1_ENC_MCON_END,
    }];
    let top = mc.y1 + M1_ENC_MCON_END;

    // Source and drain strips: even ones are the source
    for j in 0..=nf {
        let net = if j % 2 == 0 { &m.s } else { &m.d };
        let sx = x0 + j * (l + SD_W);
        let cx = sx + SD_W / 2;
        let lx0 = cx - LICON / 2;
        let ys = cuts(
            diff.y0 + DIFF_ENC_LICON,
            diff.y1 - DIFF_ENC_LICON,
            LICON,
            LICON_SPACE,
        );
        for y in &ys {
            add(gds::LICON, Rect::new(lx0, *y, lx0 + LICON, y + LICON), None);
        }
        let (ly0, ly1) = (
            ys[0] - LI_ENC_LICON,
            ys[ys.len() - 1] + LICON + LI_ENC_LICON,
        );
        let extra = (LI_MIN_LEN - (ly1 - ly0)).max(0);
        let (ly0, ly1) = (
            ly0 - (extra / 2) / GRID * GRID,
            ly1 + (extra - (extra / 2) / GRID * GRID),
        );
        let li = Rect::new(lx0, ly0, lx0 + LICON, ly1);
        add(gds::LI, li, Some(net));
        let ms = cuts(li.y0, li.y1, MCON, MCON_SPACE);
        for y in &ms {
            add(gds::MCON, Rect::new(lx0, *y, lx0 + MCON, y + MCON), None);
        }
        terminals.push(Terminal {
            net: net.clone(),
            cx: lx0 + LICON / 2,
            y0: ms[0] - M1_ENC_MCON_END,
        });
    }
    Ok(DrawnMos {
        shapes: sh,
        terminals,
        diff,
        top,
    })
}
