pub mod classes;
mod gds;
pub mod geom;
mod lef;
pub mod mos;
mod place;
pub mod samples;
pub mod taps;

use crate::netlist::{MosKind, Subckt};
use crate::sky130::rules::*;
use crate::sky130::{SUBSTRATE_NET, gds as L};
use anyhow::{Result, bail};
pub use geom::{Label, Rect, Shape};
use mos::Terminal;

/// A drawn cell: shapes in nm, with the lower left corner of the bounding box at (0, 0).
#[derive(Clone, Debug)]
pub struct Drawn {
    pub name: String,
    pub ports: Vec<String>,
    pub shapes: Vec<Shape>,
    pub labels: Vec<Label>,
    pub bbox: Rect,
}

impl Drawn {
    pub fn width_um(&self) -> f64 {
        self.bbox.w() as f64 / 1000.0
    }
    pub fn height_um(&self) -> f64 {
        self.bbox.h() as f64 / 1000.0
    }
    /// The met2 track of a net in the lowest row that has one.
    pub fn track(&self, net: &str) -> Option<Rect> {
        self.shapes
            .iter()
            .find(|s| s.layer == L::MET2 && s.net.as_deref() == Some(net))
            .map(|s| s.rect)
    }
}

/// How the generator places.
#[derive(Clone, Debug)]
pub struct Options {
    /// Rows are cut at about this width, in um; each row has its own channel, and met3
    /// straps at the right join a net's tracks across rows.
    pub max_row_um: f64,
    /// Label inner nets too (on met2, as text), so that a bench can probe them in the
    /// extracted netlist.
    pub label_inner: bool,
    /// Within each body group, place devices by finger width, widest first, so that a row
    /// holds devices of like height. Off, devices keep the netlist's order.
    pub by_height: bool,
    /// Within each body group, place devices that share nets side by side (unless
    /// `by_height`). Off, devices keep the netlist's order.
    pub cluster: bool,
}

impl Default for Options {
    fn default() -> Self {
        Options {
            max_row_um: 160.0,
            label_inner: true,
            by_height: false,
            cluster: true,
        }
    }
}

/// Draws a subcircuit of thick-oxide MOS devices with the default options.
pub fn draw(c: &Subckt) -> Result<Drawn> {
    draw_with(c, &Options::default())
}

/// Draws a subcircuit of thick-oxide MOS devices. Fails on what it can't draw: an NMOS whose
/// body is not the substrate net (AVSS), a finger under 0.42 um, L under 0.5 um.
pub fn draw_with(c: &Subckt, o: &Options) -> Result<Drawn> {
    if c.devices.is_empty() {
        bail!("subcircuit {} has no device to draw", c.name);
    }
    if !(o.max_row_um.is_finite() && o.max_row_um > 0.0) {
        bail!("max_row_um = {} is no row width", o.max_row_um);
    }
    for d in &c.devices {
        mos::sizes(d)?;
        if d.kind == MosKind::Nfet5 && d.b != SUBSTRATE_NET {
            bail!(
                "device {}: NMOS body is {}, but every NMOS body is the p-substrate, {}",
                d.name,
                d.b,
                SUBSTRATE_NET
            );
        }
    }

    // Order: NMOS, then PMOS by body net in order of appearance
    let key = |i: usize| {
        let d = &c.devices[i];
        (
            d.kind.is_p(),
            if d.kind.is_p() {
                d.b.clone()
            } else {
                SUBSTRATE_NET.to_string()
            },
        )
    };
    let mut bodies: Vec<(bool, String)> = Vec::new();
    for i in 0..c.devices.len() {
        if !bodies.contains(&key(i)) {
            bodies.push(key(i));
        }
    }
    bodies.sort_by_key(|b| b.0);
    let noisy = classes::supply_following(c);
    let height = |i: usize| mos::sizes(&c.devices[i]).map(|s| s.0).unwrap_or(0);
    let order: Vec<usize> = bodies
        .iter()
        .flat_map(|b| {
            let mut g: Vec<usize> = (0..c.devices.len()).filter(|&i| key(i) == *b).collect();
            if o.by_height {
                g.sort_by_key(|&i| std::cmp::Reverse(height(i)));
            } else if o.cluster {
                let supplies: Vec<&str> = std::iter::once(SUBSTRATE_NET)
                    .chain(noisy.first().map(|s| s.as_str()))
                    .collect();
                g = place::cluster(c, &g, &supplies);
            }
            g
        })
        .collect();

    // Rows of about equal width
    let slot = |i: usize| {
        let (_, l) = mos::sizes(&c.devices[i]).unwrap();
        mos::diff_width(c.devices[i].nf, l) + 2 * DIFF_TAP_SPACE + TAP_W
    };
    let total: i64 =
        order.iter().map(|&i| slot(i)).sum::<i64>() + GROUP_GAP * (bodies.len() as i64 - 1);
    let max_row = (o.max_row_um * 1000.0) as i64;
    let n_rows = ((total + max_row - 1) / max_row).max(1);
    let target = total / n_rows;
    let mut rows: Vec<Vec<usize>> = vec![vec![]];
    let mut used = 0;
    for &i in &order {
        if used > 0 && used + slot(i) / 2 > target && (rows.len() as i64) < n_rows {
            rows.push(vec![]);
            used = 0;
        }
        rows.last_mut().unwrap().push(i);
        used += slot(i);
    }

    let mut shapes: Vec<Shape> = Vec::new();
    let mut wells: Vec<Rect> = Vec::new();
    let mut channels: Vec<(Vec<Terminal>, i64)> = Vec::new();
    let mut base = 0;
    for row in &rows {
        let Row {
            shapes: sh,
            terms,
            top,
            wells: w,
        } = draw_row(c, row, &key, base)?;
        shapes.extend(sh);
        wells.extend(w);
        let nets = row_nets(c, &terms, channels.is_empty(), &noisy);
        let pitch = TRACK_W + TRACK_SPACE;
        let mut ch0 = top + CHANNEL_GAP;
        // The supply well under the supply-following tracks keeps nwell.8 from the row's
        // wells below and the next row's above
        let band = well_band(&nets, &noisy);
        if let Some((k0, _)) = band {
            let y0 = ch0 + k0 as i64 * pitch - BAND_EXT;
            ch0 += (NWELL_HV_SPACE - (y0 - top)).max(0);
        }
        base = ch0 + nets.len() as i64 * pitch + ROW_GAP;
        if let Some((_, k1)) = band {
            let y1 = ch0 + k1 as i64 * pitch + TRACK_W + BAND_EXT;
            base = base.max(y1 + NWELL_HV_SPACE + NWELL_ENC);
        }
        channels.push((terms, ch0));
    }

    // Channels: one track for each net of the row, the supply-following nets apart from the
    // quiet ones with a substrate track between; a port that no device names has its track in
    // the first row
    let right = shapes.iter().map(|s| s.rect.x1).max().unwrap();
    let mut in_rows: Vec<(String, Vec<i64>)> = Vec::new();
    for (r, (terms, ch0)) in channels.iter().enumerate() {
        for (k, net) in row_nets(c, terms, r == 0, &noisy).iter().enumerate() {
            let cy = ch0 + TRACK_W / 2 + k as i64 * (TRACK_W + TRACK_SPACE);
            match in_rows.iter_mut().find(|(n, _)| n == net) {
                Some((_, ys)) => ys.push(cy),
                None => in_rows.push((net.clone(), vec![cy])),
            }
        }
    }
    // A net in several rows gets its met3 strap over its own devices, where the tracks
    // would run anyway, so that no track runs the row's length to reach a strap at the
    // side: the strap goes at the x that adds the least track, on a grid of strap pitches,
    // and a supply-following strap keeps STRAP_GUARD pitches from a quiet one.
    let pitch = STRAP_W + STRAP_SPACE;
    let spans: Vec<(String, Vec<(i64, i64)>)> = in_rows
        .iter()
        .filter(|(_, ys)| ys.len() > 1)
        .map(|(net, _)| {
            let sp = channels
                .iter()
                .filter_map(|(terms, _)| {
                    let xs: Vec<i64> = terms
                        .iter()
                        .filter(|t| &t.net == net)
                        .map(|t| t.cx)
                        .collect();
                    Some((*xs.iter().min()?, *xs.iter().max()?))
                })
                .collect();
            (net.clone(), sp)
        })
        .collect();
    let nwells: Vec<Rect> = shapes
        .iter()
        .filter(|s| s.layer == L::NWELL)
        .map(|s| s.rect)
        .collect();
    let mut slots: Vec<(i64, bool)> = Vec::new();
    let mut strap_at: Vec<(String, i64)> = Vec::new();
    for (net, sp) in &spans {
        let extra = |x: i64| -> i64 {
            sp.iter()
                .map(|&(a, b)| (a - x).max(0) + (x - b).max(0))
                .sum()
        };
        let class = noisy.iter().skip(1).any(|m| m == net);
        // The strap's length over the wrong ground counts as much as track: over the
        // substrate for a supply-following net, over an AVDD-side well for a quiet one
        let ys = &in_rows.iter().find(|(n, _)| n == net).unwrap().1;
        let (sy0, sy1) = (*ys.iter().min().unwrap(), *ys.iter().max().unwrap());
        let crossed: Vec<Rect> = nwells
            .iter()
            .filter(|w| w.y1 > sy0 && w.y0 < sy1)
            .copied()
            .collect();
        let wrong = |x: i64| -> i64 {
            let over: i64 = crossed
                .iter()
                .filter(|w| w.x0 <= x && x <= w.x1)
                .map(|w| w.y1.min(sy1) - w.y0.max(sy0))
                .sum();
            if class { sy1 - sy0 - over } else { over }
        };
        let ideal = sp
            .iter()
            .flat_map(|&(a, b)| [a, b])
            .chain(crossed.iter().flat_map(|w| [w.x0 + 1000, w.x1 - 1000]))
            .min_by_key(|&x| extra(x) + wrong(x))
            .unwrap_or(right + 1000);
        let home = ideal.div_euclid(pitch);
        let free = |k: i64| {
            !slots
                .iter()
                .any(|&(j, c)| j == k || ((j - k).abs() <= STRAP_GUARD && c != class))
        };
        let k = (0..)
            .flat_map(|d| [home + d, home - d])
            .find(|&k| free(k))
            .unwrap();
        slots.push((k, class));
        strap_at.push((net.clone(), k * pitch + pitch / 2));
    }
    let strap_x = |net: &str| strap_at.iter().find(|(n, _)| n == net).map(|s| s.1);
    let reach = VIA1 / 2 + M2_ENC_VIA_END + 40;
    let mut labels = Vec::new();
    for (r, (terms, ch0)) in channels.iter().enumerate() {
        let nets = row_nets(c, terms, r == 0, &noisy);
        let mut tracks: Vec<(String, i64, i64, i64)> = Vec::new();
        for (k, net) in nets.iter().enumerate() {
            let cy = ch0 + TRACK_W / 2 + k as i64 * (TRACK_W + TRACK_SPACE);
            let mine: Vec<&Terminal> = terms.iter().filter(|t| &t.net == net).collect();
            for t in &mine {
                let stub = Rect::new(
                    t.cx - STUB_W / 2,
                    t.y0,
                    t.cx + STUB_W / 2,
                    cy + VIA1 / 2 + M1_ENC_VIA_END,
                );
                shapes.push(Shape {
                    layer: L::MET1,
                    rect: stub,
                    net: Some(net.clone()),
                });
                shapes.push(Shape {
                    layer: L::VIA,
                    rect: Rect::centered(t.cx, cy, VIA1, VIA1),
                    net: None,
                });
            }
            let (mut tx0, mut tx1) = match (
                mine.iter().map(|t| t.cx).min(),
                mine.iter().map(|t| t.cx).max(),
            ) {
                (Some(a), Some(b)) => (a - reach, b + reach),
                _ => (0, 1000),
            };
            if let Some(sx) = strap_x(net) {
                tx0 = tx0.min(sx - VIA2 / 2 - VIA2_END);
                tx1 = tx1.max(sx + VIA2 / 2 + VIA2_END);
                shapes.push(Shape {
                    layer: L::VIA2,
                    rect: Rect::centered(sx, cy, VIA2, VIA2),
                    net: None,
                });
            }
            tracks.push((net.clone(), cy, tx0, tx1.max(tx0 + 400)));
        }
        // The shield runs the channel's full length, under other nets' straps too (met2
        // under met3), so that no quiet track sees a supply-following one past its end
        let (lo, hi) = tracks
            .iter()
            .fold((i64::MAX, i64::MIN), |(a, b), t| (a.min(t.2), b.max(t.3)));
        let split = nets.iter().any(|n| noisy.iter().skip(1).any(|m| m == n))
            && nets
                .iter()
                .any(|n| !noisy.contains(n) && n != SUBSTRATE_NET);
        // An nwell on the supply under the supply-following tracks: their capacitance to
        // what lies below then goes to the supply, which they follow, and not to the
        // substrate, which would make them lag it. Same capacitance, so no slower; tied
        // by one n+ tap column left of the channel.
        let tie = lo - 1000;
        let tie_r = hi + 1000;
        let banded = well_band(&nets, &noisy).is_some();
        if let Some((k0, k1)) = well_band(&nets, &noisy) {
            let supply_cy = tracks
                .iter()
                .find(|t| noisy.first() == Some(&t.0))
                .unwrap()
                .1;
            let pitch = TRACK_W + TRACK_SPACE;
            let y0 = ch0 + k0 as i64 * pitch - BAND_EXT;
            let y1 = ch0 + k1 as i64 * pitch + TRACK_W + BAND_EXT;
            // A tap at each end: Magic's nwell.4 flags well farther than it reaches from a
            // tap, and a long channel outruns one tap
            for x in [tie, tie_r] {
                let tx = x - TAP_W / 2;
                let ld = taps::ladder(&[tx], y0 + NWELL_ENC, y1 - NWELL_ENC, true, &noisy[0]);
                shapes.extend(ld.shapes);
                let cx = ld.body.cx;
                let m1 = Rect::new(
                    cx - STUB_W / 2,
                    ld.body.y0.min(supply_cy - VIA1 / 2 - M1_ENC_VIA_END),
                    cx + STUB_W / 2,
                    (y1 - NWELL_ENC).max(supply_cy + VIA1 / 2 + M1_ENC_VIA_END),
                );
                for (layer, rect) in [
                    (L::MET1, m1),
                    (L::VIA, Rect::centered(cx, supply_cy, VIA1, VIA1)),
                ] {
                    shapes.push(Shape {
                        layer,
                        rect,
                        net: None,
                    });
                }
            }
            let well = Rect::new(
                tie - TAP_W / 2 - NWELL_ENC,
                y0,
                tie_r + TAP_W / 2 + NWELL_ENC,
                y1,
            );
            shapes.push(Shape {
                layer: L::NWELL,
                rect: well,
                net: None,
            });
            wells.push(well);
        }
        for (net, cy, tx0, tx1) in tracks {
            let supply = Some(&net) == noisy.first();
            let shield = net == SUBSTRATE_NET || supply;
            let (tx0, tx1) = if banded && supply {
                (
                    tx0.min(tie - VIA1 / 2 - M2_ENC_VIA_END),
                    tx1.max(tie_r + VIA1 / 2 + M2_ENC_VIA_END),
                )
            } else if split && shield {
                (tx0.min(lo), tx1.max(hi))
            } else {
                (tx0, tx1)
            };
            let track = Rect::new(tx0, cy - TRACK_W / 2, tx1, cy + TRACK_W / 2);
            shapes.push(Shape {
                layer: L::MET2,
                rect: track,
                net: Some(net.clone()),
            });
            if (o.label_inner || c.ports.contains(&net))
                && !labels.iter().any(|l: &Label| l.text == net)
            {
                labels.push(Label {
                    text: net.clone(),
                    layer: L::MET2_LABEL,
                    x: geom::snap_down((tx0 + tx1) / 2),
                    y: cy,
                });
            }
        }
    }
    for (net, ys) in in_rows.iter().filter(|(_, ys)| ys.len() > 1) {
        let sx = strap_x(net).unwrap();
        let (y0, y1) = (ys.iter().min().unwrap(), ys.iter().max().unwrap());
        let strap = Rect::new(
            sx - STRAP_W / 2,
            y0 - VIA2 / 2 - VIA2_END,
            sx + STRAP_W / 2,
            y1 + VIA2 / 2 + VIA2_END,
        );
        shapes.push(Shape {
            layer: L::MET3,
            rect: strap,
            net: Some(net.clone()),
        });
    }

    let hv = wells.iter().fold(wells[0], |a, r| a.union(r)).grow(HVI_ENC);
    shapes.push(Shape {
        layer: L::HVI,
        rect: hv,
        net: None,
    });

    // Lower left corner of the bounding box to the origin
    let bb = shapes.iter().fold(shapes[0].rect, |a, s| a.union(&s.rect));
    let (dx, dy) = (-bb.x0, -bb.y0);
    for s in &mut shapes {
        s.rect = s.rect.shift(dx, dy);
    }
    for l in &mut labels {
        l.x += dx;
        l.y += dy;
    }
    Ok(Drawn {
        name: c.name.clone(),
        ports: c.ports.clone(),
        shapes,
        labels,
        bbox: bb.shift(dx, dy),
    })
}

/// The nets that a row's channel carries, from the devices up. Ports first, then first
/// appearance, within two groups: the class that has more of the row's terminals next to
/// the devices, then its shield (the substrate for quiet nets, the supply for the others),
/// then the other shield, then the other class.
/// Both shields are added to any row that carries both classes. With `orphans`, also the
/// ports that no device names.
fn row_nets(c: &Subckt, terms: &[Terminal], orphans: bool, noisy: &[String]) -> Vec<String> {
    let named = |n: &String| {
        c.devices
            .iter()
            .any(|d| [&d.d, &d.g, &d.s, &d.b].contains(&n))
    };
    let mut nets: Vec<String> = c
        .nets()
        .into_iter()
        .filter(|n| {
            (orphans && c.ports.contains(n) && !named(n)) || terms.iter().any(|t| &t.net == n)
        })
        .collect();
    let is_noisy = |n: &String| noisy.contains(n);
    let quiet = |n: &String| !is_noisy(n) && n != SUBSTRATE_NET;
    // A supply-following net that sees the substrate is loaded and lags the supply, as a
    // quiet net that sees the supply picks it up: two shields, each facing its own class
    if nets.iter().any(|n| noisy.iter().skip(1).any(|m| m == n)) && nets.iter().any(quiet) {
        for shield in [SUBSTRATE_NET, noisy[0].as_str()] {
            if !nets.iter().any(|n| n == shield) {
                nets.push(shield.to_string());
            }
        }
    }
    let n_noisy = terms.iter().filter(|t| is_noisy(&t.net)).count();
    let n_quiet = terms.iter().filter(|t| quiet(&t.net)).count();
    let rank = |n: &String| {
        let r = strap_rank(n, noisy);
        if n_noisy > n_quiet { r } else { 3 - r }
    };
    nets.sort_by_key(rank);
    nets
}

/// Strap pitches between a supply-following strap and a quiet one: a strap runs the height
/// of the cell, and met3 side by side at 1 um still couples a few fF.
const STRAP_GUARD: i64 = 4;

/// How far the supply well under a channel reaches past its outer tracks.
const BAND_EXT: i64 = 250;
/// nwell.8 between thick-oxide wells, with a little margin.
const NWELL_HV_SPACE: i64 = 2050;

/// The first and last index in a row's nets of the supply-following group with its supply
/// shield, when the row also carries quiet nets and the group is tall enough to hold a
/// tap in a well.
fn well_band(nets: &[String], noisy: &[String]) -> Option<(usize, usize)> {
    let split = nets.iter().any(|n| noisy.iter().skip(1).any(|m| m == n))
        && nets
            .iter()
            .any(|n| !noisy.contains(n) && n != SUBSTRATE_NET);
    if !split {
        return None;
    }
    let ks: Vec<usize> = (0..nets.len())
        .filter(|&k| noisy.contains(&nets[k]))
        .collect();
    let (k0, k1) = (*ks.first()?, *ks.last()?);
    let h = (k1 - k0) as i64 * (TRACK_W + TRACK_SPACE) + TRACK_W + 2 * BAND_EXT;
    (h >= 2 * NWELL_ENC + TAP_W + 2 * TAP_ENC_LICON).then_some((k0, k1))
}

/// Order of the groups: supply-following nets, the supply, the substrate, quiet nets.
fn strap_rank(n: &str, noisy: &[String]) -> u8 {
    match noisy.iter().position(|m| m == n) {
        Some(0) => 1,
        Some(_) => 0,
        None if n == SUBSTRATE_NET => 2,
        None => 3,
    }
}

/// A row's devices and taps, before routing.
struct Row {
    shapes: Vec<Shape>,
    terms: Vec<Terminal>,
    /// The top of the devices' drawing.
    top: i64,
    /// What hvi covers: tap ladders, nwells.
    wells: Vec<Rect>,
}

/// One row from its tap rail at `base`: groups of devices that share a body, each on its
/// own tap ladder (in its own nwell for PMOS).
fn draw_row(
    c: &Subckt,
    row: &[usize],
    key: &dyn Fn(usize) -> (bool, String),
    base: i64,
) -> Result<Row> {
    let mut shapes = Vec::new();
    let mut terms = Vec::new();
    let mut wells = Vec::new();
    let mut top = base;
    let yb = base + TAP_W + DIFF_TAP_SPACE;
    let mut x = 0;
    let mut k = 0;
    while k < row.len() {
        let (p, body) = key(row[k]);
        let group: Vec<usize> = row[k..]
            .iter()
            .copied()
            .take_while(|&i| key(i) == (p, body.clone()))
            .collect();
        k += group.len();
        let mut columns = vec![x];
        x += TAP_W + DIFF_TAP_SPACE;
        let mut col_top = yb;
        let mut gate_top = yb;
        for &i in &group {
            let m = mos::draw_mos(&c.devices[i], x, yb)?;
            shapes.extend(m.shapes);
            terms.extend(m.terminals);
            top = top.max(m.top);
            gate_top = gate_top.max(m.top);
            col_top = col_top.max(m.diff.y1);
            x = m.diff.x1 + DIFF_TAP_SPACE;
            columns.push(x);
            x += TAP_W + DIFF_TAP_SPACE;
        }
        let ld = taps::ladder(&columns, base, col_top, p, &body);
        shapes.extend(ld.shapes);
        terms.insert(0, ld.body);
        // The well also covers the gate bars and contacts above the diffusion: a PMOS gate
        // often follows the body, and over the substrate its wiring would load it.
        let w = if p {
            let w = ld.outline.grow(NWELL_ENC);
            Rect::new(w.x0, w.y0, w.x1, w.y1.max(gate_top + NWELL_ENC))
        } else {
            ld.outline
        };
        if p {
            shapes.push(Shape {
                layer: L::NWELL,
                rect: w,
                net: None,
            });
        }
        top = top.max(w.y1);
        wells.push(w);
        x = ld.outline.x1 + GROUP_GAP;
    }
    Ok(Row {
        shapes,
        terms,
        top,
        wells,
    })
}
