use super::biquad::Elements;
use super::measure::{Measured, measure};
use anyhow::{Result, bail};

/// The figures whose sensitivities the paper gives.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Figure {
    F0,
    Bandwidth,
    Q0,
    H0,
}

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Element {
    R1,
    R2,
    C1,
    C2,
}

impl Figure {
    pub const ALL: [Figure; 4] = [Figure::F0, Figure::Bandwidth, Figure::Q0, Figure::H0];
    pub fn name(self) -> &'static str {
        match self {
            Figure::F0 => "f0",
            Figure::Bandwidth => "bandwidth",
            Figure::Q0 => "Q0",
            Figure::H0 => "H0",
        }
    }
    fn of(self, m: &Measured) -> f64 {
        match self {
            Figure::F0 => m.f0_hz,
            Figure::Bandwidth => m.bandwidth_hz,
            Figure::Q0 => m.q0,
            Figure::H0 => m.h0,
        }
    }
}

impl Element {
    pub const ALL: [Element; 4] = [Element::R1, Element::R2, Element::C1, Element::C2];
    pub fn name(self) -> &'static str {
        match self {
            Element::R1 => "R1",
            Element::R2 => "R2",
            Element::C1 => "C1",
            Element::C2 => "C2",
        }
    }
    fn scaled(self, e: &Elements, k: f64) -> Elements {
        let mut out = *e;
        match self {
            Element::R1 => out.r1 *= k,
            Element::R2 => out.r2 *= k,
            Element::C1 => out.c1 *= k,
            Element::C2 => out.c2 *= k,
        }
        out
    }
}

/// The paper's sensitivities (section 3).
pub fn paper(figure: Figure, element: Element) -> f64 {
    use Element::*;
    match (figure, element) {
        (Figure::F0, _) => -0.5,
        (Figure::Bandwidth, R1 | C1) => -1.0,
        (Figure::Bandwidth, R2 | C2) => 0.0,
        (Figure::Q0, R1 | C1) => 0.5,
        (Figure::Q0, R2 | C2) => -0.5,
        (Figure::H0, _) => 0.0,
    }
}

/// Relative step of the central difference. The truncation error is of order STEP^2.
pub const STEP: f64 = 1e-3;

/// Largest allowed |paper - numerical|. A factor of 2 on a +-1/2 entry is 0.25 off, a swapped sign
/// 1.0, and swapping R1 with R2 (or C1 with C2) moves a bandwidth or Q0 entry by 1.
pub const TOLERANCE: f64 = 1e-3;

/// d ln(figure) / d ln(element), by central difference on the measured responses.
pub fn numerical(e: &Elements, figure: Figure, element: Element) -> Result<f64> {
    let up = figure.of(&measure(&element.scaled(e, 1.0 + STEP))?);
    let down = figure.of(&measure(&element.scaled(e, 1.0 - STEP))?);
    Ok((up.ln() - down.ln()) / ((1.0 + STEP).ln() - (1.0 - STEP).ln()))
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Row {
    pub figure: Figure,
    pub element: Element,
    pub paper: f64,
    pub numerical: f64,
}

impl Row {
    pub fn deviation(&self) -> f64 {
        (self.paper - self.numerical).abs()
    }
}

/// Every figure against every element.
pub fn table(e: &Elements) -> Result<Vec<Row>> {
    let mut rows = Vec::new();
    for figure in Figure::ALL {
        for element in Element::ALL {
            rows.push(Row {
                figure,
                element,
                paper: paper(figure, element),
                numerical: numerical(e, figure, element)?,
            });
        }
    }
    Ok(rows)
}

/// The row with the largest deviation; the first of equal ones.
pub fn worst(rows: &[Row]) -> Option<&Row> {
    rows.iter()
        .fold(None, |best: Option<&Row>, r| match best {
            Some(b) if b.deviation() >= r.deviation() => Some(b),
            _ => Some(r),
        })
}

/// Fails on an empty table, a non-finite entry or any deviation over TOLERANCE.
pub fn check(rows: &[Row]) -> Result<()> {
    if rows.is_empty() {
        bail!("no sensitivity was computed");
    }
    if let Some(r) = rows.iter().find(|r| !r.numerical.is_finite()) {
        bail!("S({}, {}) is not a number", r.figure.name(), r.element.name());
    }
    let w = worst(rows).unwrap();
    if w.deviation() > TOLERANCE {
        bail!(
            "S({}, {}) is {:.6} by perturbation against {:+.3} in the paper",
            w.figure.name(),
            w.element.name(),
            w.numerical,
            w.paper
        );
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn row(paper: f64, numerical: f64) -> Row {
        Row { figure: Figure::Q0, element: Element::C1, paper, numerical }
    }

    #[test]
    fn paper_table_holds_for_both_specifications() {
        for e in [
            Elements { r1: 1e3, r2: 1e3, c1: 112.5e-12, c2: 225e-12 },
            Elements { r1: 20e3, r2: 20e3, c1: 5.625e-12, c2: 11.25e-12 },
        ] {
            let rows = table(&e).unwrap();
            assert_eq!(rows.len(), 16);
            check(&rows).unwrap();
            assert!(worst(&rows).unwrap().deviation() < 1e-5);
        }
    }

    #[test]
    fn unequal_elements_keep_the_table() {
        // Q0 = 2 with R1 != R2: the sensitivities do not depend on the values
        let e = Elements { r1: 13e3, r2: 31e3, c1: 20e-12, c2: 1.2e-12 };
        check(&table(&e).unwrap()).unwrap();
    }

    #[test]
    fn just_past_the_tolerance_fails() {
        assert!(check(&[row(0.5, 0.5 + 0.99 * TOLERANCE)]).is_ok());
        assert!(check(&[row(0.5, 0.5 + 1.01 * TOLERANCE)]).is_err());
        assert!(check(&[row(0.5, 0.5 - 1.01 * TOLERANCE)]).is_err());
    }

    #[test]
    fn worst_is_picked_in_either_order() {
        let small = row(0.5, 0.5001);
        let large = row(0.5, 0.52);
        assert_eq!(worst(&[small, large]).unwrap().numerical, 0.52);
        assert_eq!(worst(&[large, small]).unwrap().numerical, 0.52);
        assert!(check(&[small, large]).is_err());
        assert!(check(&[large, small]).is_err());
    }

    #[test]
    fn tolerance_catches_factor_two_sign_and_swap() {
        let e = Elements { r1: 1e3, r2: 1e3, c1: 112.5e-12, c2: 225e-12 };
        let rows = table(&e).unwrap();
        for r in &rows {
            // a table entry twice as large, of the other sign, or of the other resistor
            let doubled = Row { paper: 2.0 * r.paper, ..*r };
            let flipped = Row { paper: -r.paper, ..*r };
            if r.paper != 0.0 {
                assert!(check(&[doubled]).is_err());
                assert!(check(&[flipped]).is_err());
            }
        }
        let swapped = Row { paper: paper(Figure::Bandwidth, Element::R2), ..rows[4] };
        assert_eq!((rows[4].figure, rows[4].element), (Figure::Bandwidth, Element::R1));
        assert!(check(&[swapped]).is_err());
    }

    #[test]
    fn empty_or_garbled_table_fails() {
        assert!(check(&[]).is_err());
        assert!(check(&[row(0.5, f64::NAN)]).is_err());
    }
}
