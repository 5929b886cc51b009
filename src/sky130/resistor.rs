use anyhow::{Context, Result, bail};
use std::path::PathBuf;

pub const XHIGH_PO: &str = "sky130_fd_pr__res_xhigh_po";

/// Model file of the resistor, under $PDK_ROOT.
pub const MODEL_FILE: &str = "sky130A/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_xhigh_po.model.spice";

/// Reference temperature of the body in ngspice, in C. The body's value holds v(t1,t2), so
/// ngspice turns it into a B source, whose tc1 and tc2 count from a fixed 300.15 K whatever
/// tnom the deck or the commented-out kit line gives.
pub const TNOM_C: f64 = 27.0;

/// Inline temperature coefficients of the body and of the two heads.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Tempco {
    pub body_tc1: f64, // 1/K
    pub body_tc2: f64, // 1/K^2
    pub head_tc1: f64,
    pub head_tc2: f64,
}

impl Tempco {
    /// R_body(t_c) / R_body(27 C), with the coefficients counted from tnom_c.
    pub fn body_ratio(&self, t_c: f64, tnom_c: f64) -> f64 {
        let factor = |t: f64| {
            let d = t - tnom_c;
            1.0 + self.body_tc1 * d + self.body_tc2 * d * d
        };
        factor(t_c) / factor(27.0)
    }
}

/// Reads the tc1 and tc2 that follow the rbody and rend1 lines of the xhigh_po subcircuit.
pub fn read(model_text: &str) -> Result<Tempco> {
    let statements = super::subcircuit_statements(model_text, XHIGH_PO)?;
    let body = instance(&statements, "rbody")?;
    let head = instance(&statements, "rend1")?;
    Ok(Tempco {
        body_tc1: number(body, "rbody", "tc1")?,
        body_tc2: number(body, "rbody", "tc2")?,
        head_tc1: number(head, "rend1", "tc1")?,
        head_tc2: number(head, "rend1", "tc2")?,
    })
}

/// The model file under $PDK_ROOT and the coefficients read from it.
pub fn from_kit() -> Result<(PathBuf, Tempco)> {
    let root =
        std::env::var_os("PDK_ROOT").context("PDK_ROOT is not set: it must name the folder that holds sky130A")?;
    let path = PathBuf::from(root).join(MODEL_FILE);
    let text = std::fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    let tempco = read(&text).with_context(|| format!("in {}", path.display()))?;
    Ok((path, tempco))
}

// COMBINED LIBRARY

/// The combined library's resistor models and nominal resistor parameters, under $PDK_ROOT.
pub const COMBINED_MODELS: &str = "sky130A/libs.tech/combined/continuous/models_resistors.spice";
pub const COMBINED_NOMINAL: &str = "sky130A/libs.tech/combined/continuous/parameters_res_nom.spice";

/// The body's model card in the combined library. Its instance line gives an expression with
/// v(t1,t2), so ngspice makes the body a B source and drops these coefficients: that library
/// simulates the body flat over temperature. The card states what the library means.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct ModelCard {
    pub tc1: f64, // 1/K
    pub tc2: f64, // 1/K^2
    pub tnom_c: f64,
}

impl ModelCard {
    /// R(t_c) / R(27 C).
    pub fn ratio(&self, t_c: f64) -> f64 {
        let factor = |t: f64| {
            let d = t - self.tnom_c;
            1.0 + self.tc1 * d + self.tc2 * d * d
        };
        factor(t_c) / factor(27.0)
    }
}

/// The `.model resbody` statement of the xhigh_po subcircuit, as written.
pub fn model_card_line(models_text: &str) -> Result<String> {
    let statements = super::subcircuit_statements(models_text, XHIGH_PO)?;
    let mut hits = statements.iter().filter(|s| {
        let mut w = s.split_whitespace();
        w.next().is_some_and(|x| x.eq_ignore_ascii_case(".model")) && w.next().is_some_and(|x| x.eq_ignore_ascii_case("resbody"))
    });
    let line = hits.next().with_context(|| format!("{XHIGH_PO} has no .model resbody"))?;
    if hits.next().is_some() {
        bail!("{XHIGH_PO} has two .model resbody statements");
    }
    Ok(line.clone())
}

/// The value of `key = {...}` on a statement: the text inside the braces.
fn braced<'a>(statement: &'a str, key: &str) -> Result<&'a str> {
    let lower = statement.to_ascii_lowercase();
    let at = lower
        .find(&format!("{key} = {{"))
        .or_else(|| lower.find(&format!("{key}={{")))
        .with_context(|| format!("no {key} = {{...}}"))?;
    let open = at + statement[at..].find('{').unwrap() + 1;
    let close = open + statement[open..].find('}').with_context(|| format!("{key}: no closing brace"))?;
    Ok(statement[open..close].trim())
}

fn plain(word: &str, what: &str) -> Result<f64> {
    let v: f64 = word.trim().parse().with_context(|| format!("{what}: {word:?} is not a plain number"))?;
    if !v.is_finite() {
        bail!("{what}: {word} is not finite");
    }
    Ok(v)
}

/// Reads `tc1 = {A - B*name}` (or `+`), tc2 and tnom of the body's model card, with `name`
/// taken from the nominal parameters as the leading number of `.param name = {V+corner_factor*X}`.
pub fn read_model_card(models_text: &str, nominal_text: &str) -> Result<ModelCard> {
    let line = model_card_line(models_text)?;
    let expr = braced(&line, "tc1").context(".model resbody")?;
    let (left, name) = expr.split_once('*').with_context(|| format!(".model resbody: tc1 = {{{expr}}} is not A-B*name"))?;
    let name = name.trim();
    let bytes = left.as_bytes();
    let split = (1..bytes.len())
        .rev()
        .find(|&i| (bytes[i] == b'-' || bytes[i] == b'+') && !matches!(bytes[i - 1], b'e' | b'E'))
        .with_context(|| format!(".model resbody: tc1 = {{{expr}}} is not A-B*name"))?;
    let a = plain(&left[..split], ".model resbody tc1")?;
    let b = plain(&left[split + 1..], ".model resbody tc1")?;
    let sign = if bytes[split] == b'-' { -1.0 } else { 1.0 };

    let param = nominal_text
        .lines()
        .map(str::trim)
        .find(|l| {
            let mut w = l.split_whitespace();
            w.next().is_some_and(|x| x.eq_ignore_ascii_case(".param")) && w.next().is_some_and(|x| x.eq_ignore_ascii_case(name))
        })
        .with_context(|| format!("the nominal parameters set no {name}"))?;
    let inner = braced(param, name)?;
    let (lead, rest) = inner
        .split_once('+')
        .with_context(|| format!("{name} = {{{inner}}} is not {{V+corner_factor*X}}"))?;
    if !rest.trim_start().starts_with("corner_factor*") {
        bail!("{name} = {{{inner}}} is not {{V+corner_factor*X}}");
    }
    let nominal = plain(lead, name)?;

    let words: Vec<String> = line.replace('=', " = ").split_whitespace().map(str::to_string).collect();
    let after = |key: &str| -> Result<f64> {
        let i = words
            .iter()
            .position(|w| w.eq_ignore_ascii_case(key))
            .with_context(|| format!(".model resbody gives no {key}"))?;
        match (words.get(i + 1).map(String::as_str), words.get(i + 2)) {
            (Some("="), Some(v)) => plain(v, &format!(".model resbody {key}")),
            _ => bail!(".model resbody: {key} has no value"),
        }
    };
    Ok(ModelCard { tc1: a + sign * b * nominal, tc2: after("tc2")?, tnom_c: after("tnom")? })
}

/// The combined library's model card, read from the kit.
pub fn combined_from_kit() -> Result<(PathBuf, ModelCard)> {
    let root =
        std::env::var_os("PDK_ROOT").context("PDK_ROOT is not set: it must name the folder that holds sky130A")?;
    let models = PathBuf::from(&root).join(COMBINED_MODELS);
    let nominal = PathBuf::from(&root).join(COMBINED_NOMINAL);
    let models_text = std::fs::read_to_string(&models).with_context(|| format!("reading {}", models.display()))?;
    let nominal_text = std::fs::read_to_string(&nominal).with_context(|| format!("reading {}", nominal.display()))?;
    let card = read_model_card(&models_text, &nominal_text)
        .with_context(|| format!("in {} and {}", models.display(), nominal.display()))?;
    Ok((models, card))
}

// NETLIST STATEMENTS


fn instance<'a>(statements: &'a [String], name: &str) -> Result<&'a str> {
    let mut hits =
        statements.iter().filter(|s| s.split_whitespace().next().is_some_and(|w| w.eq_ignore_ascii_case(name)));
    let first = hits.next().with_context(|| format!("{XHIGH_PO} has no instance {name}"))?;
    if hits.next().is_some() {
        bail!("{XHIGH_PO} has two instances named {name}");
    }
    Ok(first)
}

/// The plain number given to `key` on a statement, outside any {expression}.
fn number(statement: &str, instance: &str, key: &str) -> Result<f64> {
    // Stand-in for expressions, so that a name inside one is never taken for the key
    let mut depth = 0usize;
    let mut flat = String::new();
    for c in statement.chars() {
        match c {
            '{' => {
                if depth == 0 {
                    flat.push_str(" {expression} ");
                }
                depth += 1;
            }
            '}' => depth = depth.saturating_sub(1),
            _ if depth == 0 => flat.push(c),
            _ => {}
        }
    }
    let spaced = flat.replace('=', " = ");
    let words: Vec<&str> = spaced.split_whitespace().collect();

    let mut values = Vec::new();
    for (i, w) in words.iter().enumerate() {
        if w.eq_ignore_ascii_case(key) && words.get(i + 1) == Some(&"=") {
            values.push(words.get(i + 2).copied());
        }
    }
    let word = match values.as_slice() {
        [] => bail!("{instance} gives no {key}"),
        [Some(w)] => *w,
        [None] => bail!("{instance}: {key} has no value"),
        _ => bail!("{instance} gives {key} more than once"),
    };
    let value: f64 = word.parse().with_context(|| format!("{instance}: {key} = {word} is not a plain number"))?;
    if !value.is_finite() {
        bail!("{instance}: {key} = {word} is not finite");
    }
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;

    const CASE: &str = "\
* a trimmed copy of the kit's subcircuit
.subckt  sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub
rbody t1 t2 r = {rbody}
+ tc1 = -9.9e-3
+ tc2 = 9.9e-6
.ends
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub
+ w=1 l=1
.param  rsheet = 2000.0
+ rhead = {188.2/(w+1.41)}
+ rbody = {rsheet*l/w}
rend1 r0 t1 reshead r = {rhead}
+ tc1 = -4.3e-4
+ tc2 = -1.3e-5
*+ tnom = 25.0
rend2 t2 r1 reshead r = {rhead}
+ tc1 = -4.3e-4
+ tc2 = -1.3e-5
rbody t1 t2 r = {rbody*(1+tc1*abs(v(t1,t2)))*
+ (1.2) / (1.2) }
+ tc1 = -1.47e-3
+ tc2 = 2.7e-6
*+ tnom = 25.0
.model resbody r tc1 = {-1.47e-3-5e-7*rsheet} tc2 = 2.7e-6 tnom = 25.0
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25.0
.ends sky130_fd_pr__res_xhigh_po
";

    fn error(text: &str) -> String {
        format!("{:#}", read(text).expect_err("the text must not be read"))
    }

    #[test]
    fn reads_the_inline_coefficients() {
        let t = read(CASE).unwrap();
        assert_eq!(t, Tempco { body_tc1: -1.47e-3, body_tc2: 2.7e-6, head_tc1: -4.3e-4, head_tc2: -1.3e-5 });
    }

    #[test]
    fn missing_body_tc1_fails() {
        let msg = error(&CASE.replace("+ tc1 = -1.47e-3\n", ""));
        assert!(msg.contains("rbody") && msg.contains("tc1"), "{msg}");
    }

    #[test]
    fn missing_head_tc2_fails() {
        let text = CASE.replacen("+ tc2 = -1.3e-5\n*+ tnom", "*+ tnom", 1);
        let msg = error(&text);
        assert!(msg.contains("rend1") && msg.contains("tc2"), "{msg}");
    }

    #[test]
    fn garbled_number_fails() {
        let msg = error(&CASE.replace("tc2 = 2.7e-6\n*", "tc2 = 2.7e-6.1\n*"));
        assert!(msg.contains("rbody") && msg.contains("2.7e-6.1"), "{msg}");
        assert!(read(&CASE.replace("+ tc1 = -4.3e-4\n+ tc2 = -1.3e-5\n*", "+ tc1 = x\n+ tc2 = -1.3e-5\n*")).is_err());
        let msg = error(&CASE.replace("+ tc1 = -1.47e-3", "+ tc1 = {-1.47e-3}"));
        assert!(msg.contains("rbody") && msg.contains("expression"), "{msg}");
    }

    #[test]
    fn the_model_lines_and_the_commented_tnom_are_not_read() {
        let text = CASE.replace("+ tc1 = -1.47e-3\n", "").replace("*+ tnom = 25.0", "* tc1 = -2.47e-3");
        assert!(read(&text).is_err(), "the body's tc1 must come from its own statement");
    }

    #[test]
    fn missing_subcircuit_fails() {
        let msg = error(&CASE.replace(".subckt  sky130_fd_pr__res_xhigh_po r0", ".subckt  nokit_res r0"));
        assert!(msg.contains(XHIGH_PO), "{msg}");
        assert!(read(&CASE.replace(".ends sky130_fd_pr__res_xhigh_po", "")).is_err(), "no .ends");
        assert!(read("").is_err());
    }

    #[test]
    fn body_ratio_by_hand() {
        let t = read(CASE).unwrap();
        // 125 C from 27 C: 1 - 1.47e-3 x 98 + 2.7e-6 x 98^2 = 0.8818708
        assert!((t.body_ratio(125.0, TNOM_C) - 0.8818708).abs() < 1e-12);
        // -40 C: 1 + 1.47e-3 x 67 + 2.7e-6 x 67^2 = 1.1106103
        assert!((t.body_ratio(-40.0, TNOM_C) - 1.1106103).abs() < 1e-12);
        assert_eq!(t.body_ratio(27.0, TNOM_C), 1.0);
        // With tnom 25 C: 0.88 / 0.9970708
        assert!((t.body_ratio(125.0, 25.0) - 0.88 / 0.9970708).abs() < 1e-12);
    }

    const COMBINED: &str = "\
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
rbody t1 t2 resbody r = {rbody*(1-bp2)}
.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
";
    const NOMINAL: &str = ".param sw_sky130_fd_pr__res_xhigh_po_rs = {2000.0+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*GAUSS(0,0.04,1)\n";

    #[test]
    fn reads_the_model_card() {
        let c = read_model_card(COMBINED, NOMINAL).unwrap();
        assert!((c.tc1 + 2.47e-3).abs() < 1e-15, "{}", c.tc1);
        assert_eq!((c.tc2, c.tnom_c), (2.7e-6, 25.0));
        // from 25 C: (1 - 0.247 + 0.027) / (1 - 0.00494 + 0.0000108) = 0.78 / 0.9950708
        assert!((c.ratio(125.0) - 0.78 / 0.9950708).abs() < 1e-12);
        let plus = COMBINED.replace("-1.47e-3-5e-7", "-1.47e-3+5e-7");
        assert!((read_model_card(&plus, NOMINAL).unwrap().tc1 + 0.47e-3).abs() < 1e-15);
    }

    #[test]
    fn garbled_model_card_fails() {
        assert!(read_model_card(&COMBINED.replace(".model resbody", ".model other"), NOMINAL).is_err());
        assert!(read_model_card(&COMBINED.replace("tnom = 25\n.model reshead", "\n.model reshead"), NOMINAL).is_err());
        assert!(read_model_card(&COMBINED.replace("-5e-7*", "-5e-7/"), NOMINAL).is_err());
        assert!(read_model_card(&COMBINED.replace("-1.47e-3-", "-1.47x-3-"), NOMINAL).is_err());
        assert!(read_model_card(COMBINED, &NOMINAL.replace("xhigh_po_rs", "high_po_rs")).is_err());
        assert!(read_model_card(COMBINED, &NOMINAL.replace("+corner_factor", "*corner_factor")).is_err());
        assert!(read_model_card(COMBINED, "").is_err());
    }
}
