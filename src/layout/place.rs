use crate::netlist::Subckt;

/// How fast a placed device's pull fades with its distance from the end of the row.
const FADE: f64 = 0.6;

/// Placement order within a body group: devices that share nets sit side by side, so that a
/// net's track spans few devices and its gate wiring stays short. Greedy: start from the group's
/// first device, then append the device most tied to those placed last. A shared net weighs
/// 1 / (devices of the group on it), so a bias line to every device pulls less than a mirror gate
/// or a cascode's source, and ties to recently placed devices count more. Supplies don't count.
pub fn cluster(c: &Subckt, group: &[usize], supplies: &[&str]) -> Vec<usize> {
    let nets = |i: usize| {
        let d = &c.devices[i];
        let mut v: Vec<&str> = [&d.d, &d.g, &d.s]
            .into_iter()
            .map(|s| s.as_str())
            .filter(|n| !supplies.contains(n))
            .collect();
        v.dedup();
        v
    };
    let fanout = |n: &str| group.iter().filter(|&&i| nets(i).contains(&n)).count() as f64;
    let tie = |a: usize, b: usize| -> f64 {
        let nb = nets(b);
        nets(a)
            .into_iter()
            .filter(|n| nb.contains(n))
            .map(|n| 1.0 / fanout(n))
            .sum()
    };
    let mut left: Vec<usize> = group.to_vec();
    let mut out: Vec<usize> = Vec::new();
    while !left.is_empty() {
        let score = |u: usize| -> f64 {
            out.iter()
                .rev()
                .enumerate()
                .map(|(k, &p)| tie(u, p) * FADE.powi(k as i32))
                .sum()
        };
        // First best wins, so equal scores keep the netlist's order.
        let mut best = 0;
        let mut best_s = score(left[0]);
        for (k, &u) in left.iter().enumerate().skip(1) {
            let s = score(u);
            if s > best_s + 1e-12 {
                best = k;
                best_s = s;
            }
        }
        out.push(left.remove(best));
    }
    out
}
