use crate::sky130::GdsLayer;
use crate::sky130::rules::GRID;

/// An axis-aligned rectangle in nm, x0 < x1, y0 < y1.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect {
            x0: x0.min(x1),
            y0: y0.min(y1),
            x1: x0.max(x1),
            y1: y0.max(y1),
        }
    }
    /// A w x h rectangle centred on (cx, cy); w and h even multiples of the grid keep it on grid.
    pub fn centered(cx: i64, cy: i64, w: i64, h: i64) -> Rect {
        Rect::new(cx - w / 2, cy - h / 2, cx - w / 2 + w, cy - h / 2 + h)
    }
    pub fn w(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn h(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn grow(&self, d: i64) -> Rect {
        Rect::new(self.x0 - d, self.y0 - d, self.x1 + d, self.y1 + d)
    }
    pub fn union(&self, o: &Rect) -> Rect {
        Rect::new(
            self.x0.min(o.x0),
            self.y0.min(o.y0),
            self.x1.max(o.x1),
            self.y1.max(o.y1),
        )
    }
    pub fn intersect(&self, o: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(o.x0),
            y0: self.y0.max(o.y0),
            x1: self.x1.min(o.x1),
            y1: self.y1.min(o.y1),
        };
        (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
    }
    pub fn contains(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && self.x1 >= o.x1 && self.y1 >= o.y1
    }
    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn on_grid(&self) -> bool {
        [self.x0, self.y0, self.x1, self.y1]
            .iter()
            .all(|v| v % GRID == 0)
    }
}

/// Rounds a length in um to the grid, in nm.
pub fn snap_um(v: f64) -> i64 {
    ((v * 1000.0 / GRID as f64).round() as i64) * GRID
}

/// Rounds nm down to the grid.
pub fn snap_down(v: i64) -> i64 {
    v.div_euclid(GRID) * GRID
}

/// One drawn rectangle; metal carries the net it belongs to, for LEF pins and checks.
#[derive(Clone, Debug, PartialEq)]
pub struct Shape {
    pub layer: GdsLayer,
    pub rect: Rect,
    pub net: Option<String>,
}

/// A text on a label purpose, at a point that lies on the metal of its net.
#[derive(Clone, Debug, PartialEq)]
pub struct Label {
    pub text: String,
    pub layer: GdsLayer,
    pub x: i64,
    pub y: i64,
}

/// Places n cuts of size `cut` at `pitch` centred in [lo, hi]; returns their lower edges.
/// At least one cut when the span holds one.
pub fn cuts(lo: i64, hi: i64, cut: i64, space: i64) -> Vec<i64> {
    let span = hi - lo;
    if span < cut {
        return vec![];
    }
    let pitch = cut + space;
    let n = (span - cut) / pitch + 1;
    let used = n * cut + (n - 1) * space;
    let start = lo + snap_down((span - used) / 2);
    (0..n).map(|i| start + i * pitch).collect()
}
