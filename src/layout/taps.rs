use super::geom::{Rect, Shape, cuts};
use super::mos::Terminal;
use crate::sky130::gds;
use crate::sky130::rules::*;

/// Body taps of a device group: a tap rail under the row and a tap column on each side of every
/// device, so that no diffusion lies farther than half a finger's width or half a device from a
/// tap (LU.2, LU.3: 15 um). Joined on li; the leftmost column carries mcon and the body's met1 stub.
pub struct Ladder {
    pub shapes: Vec<Shape>,
    pub body: Terminal,
    /// The outline of all tap diffusion.
    pub outline: Rect,
}

/// `columns` are the columns' left edges, ascending; the rail spans from the first to the
/// last column, from `y0` up TAP_W; the columns reach `top`. `n_type` draws n+ taps.
pub fn ladder(columns: &[i64], y0: i64, top: i64, n_type: bool, net: &str) -> Ladder {
    let mut sh = Vec::new();
    let mut add = |layer, rect: Rect, net: Option<&str>| {
        sh.push(Shape {
            layer,
            rect,
            net: net.map(str::to_string),
        })
    };
    let implant = if n_type { gds::NSDM } else { gds::PSDM };
    let gx0 = columns[0];
    let gx1 = columns[columns.len() - 1] + TAP_W;
    let rail = Rect::new(gx0, y0, gx1, y0 + TAP_W);
    add(gds::TAP, rail, None);
    add(implant, rail.grow(IMPLANT_ENC), None);
    let lc_y = y0 + TAP_ENC_LICON;
    add(
        gds::LI,
        Rect::new(gx0 + 40, lc_y, gx1 - 40, lc_y + LICON),
        Some(net),
    );
    let mut body = None;
    for (i, &cx) in columns.iter().enumerate() {
        let col = Rect::new(cx, y0, cx + TAP_W, top);
        add(gds::TAP, col, None);
        add(implant, col.grow(IMPLANT_ENC), None);
        let lx = cx + TAP_ENC_LICON;
        let ys = cuts(y0 + TAP_ENC_LICON, top - TAP_ENC_LICON, LICON, LICON_SPACE);
        for y in &ys {
            add(gds::LICON, Rect::new(lx, *y, lx + LICON, y + LICON), None);
        }
        let li = Rect::new(
            lx,
            ys[0] - LI_ENC_LICON,
            lx + LICON,
            ys[ys.len() - 1] + LICON + LI_ENC_LICON,
        );
        add(gds::LI, li, Some(net));
        if i == 0 {
            let ms = cuts(li.y0, li.y1, MCON, MCON_SPACE);
            for y in &ms {
                add(gds::MCON, Rect::new(lx, *y, lx + MCON, y + MCON), None);
            }
            body = Some(Terminal {
                net: net.to_string(),
                cx: lx + LICON / 2,
                y0: ms[0] - M1_ENC_MCON_END,
            });
        }
        // Rail contacts between this column and the next
        if let Some(&nx) = columns.get(i + 1) {
            for x in cuts(
                lx + LICON + LICON_SPACE,
                nx + TAP_ENC_LICON - LICON_SPACE,
                LICON,
                LICON_SPACE,
            ) {
                add(
                    gds::LICON,
                    Rect::new(x, lc_y, x + LICON, lc_y + LICON),
                    None,
                );
            }
        }
    }
    let outline = Rect::new(gx0, y0, gx1, top);
    Ladder {
        shapes: sh,
        body: body.expect("a ladder has a column"),
        outline,
    }
}
