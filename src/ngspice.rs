use anyhow::{Context, Result, bail};
use num_complex::Complex64;
use std::collections::BTreeMap;
use std::path::Path;
use std::process::Command;

/// Lines of ngspice's output that void a run.
const ERROR_MARKS: [&str; 8] = [
    "error",
    "fatal",
    "simulation(s) aborted",
    "timestep too small",
    "no such command",
    "unable to open",
    "too few parameters",
    "too many parameters",
];

/// Every `name = number` line of a log, in order. A line that has the form
/// `name = something` but whose value is no finite number is an error.
pub fn parse_values(log: &str) -> Result<BTreeMap<String, Vec<f64>>> {
    let mut out: BTreeMap<String, Vec<f64>> = BTreeMap::new();
    for (n, line) in log.lines().enumerate() {
        let low = line.trim().to_ascii_lowercase();
        if ERROR_MARKS.iter().any(|m| low.starts_with(m) || low.contains(&format!("{m}:")))
            || low.contains("failed")
        {
            bail!("line {}: ngspice reported: {}", n + 1, line.trim());
        }
        let Some((name, rest)) = line.split_once('=') else { continue };
        let name = name.trim();
        if name.is_empty() || !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            continue;
        }
        if !name.chars().next().unwrap().is_ascii_alphabetic() {
            continue;
        }
        let word = rest.split_whitespace().next().unwrap_or("");
        let word = word.trim_end_matches(',');
        let v: f64 = word
            .parse()
            .with_context(|| format!("line {}: {name} = {word:?} is not a number", n + 1))?;
        if !v.is_finite() {
            bail!("line {}: {name} = {word} is not finite", n + 1);
        }
        out.entry(name.to_ascii_lowercase()).or_default().push(v);
    }
    Ok(out)
}

/// The values of the named figures; each must have been printed.
pub fn require(values: &BTreeMap<String, Vec<f64>>, names: &[&str]) -> Result<Vec<f64>> {
    names
        .iter()
        .map(|n| {
            values
                .get(&n.to_ascii_lowercase())
                .and_then(|v| v.last().copied())
                .with_context(|| format!("the run printed no line '{n} = number'"))
        })
        .collect()
}

/// One row of a `wrdata` file (line index `n` from zero): exactly `columns` finite numbers.
pub fn wrdata_row(n: usize, line: &str, columns: usize) -> Result<Vec<f64>> {
    let words: Vec<&str> = line.split_whitespace().collect();
    if words.len() != columns {
        bail!("wrdata line {}: {} columns, expected {columns}", n + 1, words.len());
    }
    let mut v = Vec::with_capacity(columns);
    for w in &words {
        let x: f64 = w.parse().with_context(|| format!("wrdata line {}: {w:?} is not a number", n + 1))?;
        if !x.is_finite() {
            bail!("wrdata line {}: {w} is not finite", n + 1);
        }
        v.push(x);
    }
    Ok(v)
}

/// Complex vectors written by `wrdata` with `wr_singlescale` and `wr_vecnames` set: the frequencies
/// and one vector per name, in the order asked. The header must name exactly those vectors (each
/// twice, real and imaginary part), every row must hold finite numbers, and the frequencies must rise.
pub fn parse_wrdata(text: &str, names: &[&str]) -> Result<(Vec<f64>, Vec<Vec<Complex64>>)> {
    let mut lines = text.lines().enumerate().filter(|(_, l)| !l.trim().is_empty());
    let (_, header) = lines.next().context("wrdata: empty file")?;
    let mut want = vec!["frequency".to_string()];
    for n in names {
        want.push(n.to_ascii_lowercase());
        want.push(n.to_ascii_lowercase());
    }
    let got: Vec<String> = header.split_whitespace().map(|w| w.to_ascii_lowercase()).collect();
    if got != want {
        bail!("wrdata: header {:?}, expected {:?}", got, want);
    }
    let mut freq = Vec::new();
    let mut vectors = vec![Vec::new(); names.len()];
    for (n, line) in lines {
        let v = wrdata_row(n, line, want.len())?;
        if let Some(&last) = freq.last() {
            if !(v[0] > last) {
                bail!("wrdata line {}: frequency {} does not rise", n + 1, v[0]);
            }
        }
        freq.push(v[0]);
        for (k, vec) in vectors.iter_mut().enumerate() {
            vec.push(Complex64::new(v[1 + 2 * k], v[2 + 2 * k]));
        }
    }
    if freq.len() < 2 {
        bail!("wrdata: {} rows, expected a sweep", freq.len());
    }
    Ok((freq, vectors))
}

/// Fails when `dir` holds a file other than those named: `run` empties its folder first, so a
/// folder given by mistake must not be one that holds other work. `what` names the runs.
pub fn refuse_foreign(dir: &Path, allowed: &[&str], what: &str) -> Result<()> {
    let Ok(entries) = std::fs::read_dir(dir) else { return Ok(()) };
    for e in entries {
        let name = e?.file_name().to_string_lossy().into_owned();
        if name != ".spiceinit" && name != "deck.sp" && name != "run.log" && !allowed.contains(&name.as_str()) {
            bail!("{} holds {name}, which no {what} writes", dir.display());
        }
    }
    Ok(())
}

/// Writes `deck` into `dir` (made anew), runs `ngspice -b` there with one thread,
/// and returns the parsed values. `dir` holds the deck, .spiceinit and run.log afterwards.
pub fn run(dir: &Path, deck: &str) -> Result<BTreeMap<String, Vec<f64>>> {
    if dir.exists() {
        std::fs::remove_dir_all(dir).with_context(|| format!("emptying {}", dir.display()))?;
    }
    std::fs::create_dir_all(dir)?;
    std::fs::write(
        dir.join(".spiceinit"),
        "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n",
    )?;
    std::fs::write(dir.join("deck.sp"), deck)?;
    let out = Command::new("ngspice")
        .args(["-b", "deck.sp"])
        .current_dir(dir)
        .env("SPICE_USERINIT_DIR", dir)
        .output()
        .context("ngspice could not be started (is it on PATH?)")?;
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&out.stdout),
        String::from_utf8_lossy(&out.stderr)
    );
    std::fs::write(dir.join("run.log"), &text)?;
    if !out.status.success() {
        bail!("ngspice exited with {} in {}", out.status, dir.display());
    }
    parse_values(&text).with_context(|| format!("reading {}", dir.join("run.log").display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn reads_names_and_values() {
        let v = parse_values("Circuit: x\nf0 = 9.85e+05\nq0 = 7.071000e-01 at= 1e6\nf0 = 1e6\n").unwrap();
        assert_eq!(v["f0"], vec![9.85e5, 1e6]);
        assert_eq!(v["q0"], vec![0.7071]);
    }

    #[test]
    fn garbled_value_fails() {
        assert!(parse_values("gain = 1.2.3\n").is_err());
        assert!(parse_values("gain = nan\n").is_err());
    }

    #[test]
    fn error_line_fails() {
        assert!(parse_values("Error: no such vector v(x)\ngain = 1\n").is_err());
        assert!(parse_values("meas ac gain find ... failed!\n").is_err());
    }

    const WRDATA: &str = " frequency i(va) i(va) i(vb) i(vb) \n 1.0e+03 1.0 -2.0 3.0 4.0 \n 2.0e+03 0.5 0.0 -1.0 1e-3 \n";

    #[test]
    fn reads_wrdata() {
        let (f, v) = parse_wrdata(WRDATA, &["i(va)", "i(vb)"]).unwrap();
        assert_eq!(f, vec![1e3, 2e3]);
        assert_eq!(v[0][0], Complex64::new(1.0, -2.0));
        assert_eq!(v[1][1], Complex64::new(-1.0, 1e-3));
    }

    #[test]
    fn garbled_wrdata_fails() {
        let names = ["i(va)", "i(vb)"];
        assert!(parse_wrdata("", &names).is_err());
        assert!(parse_wrdata(WRDATA, &["i(vb)", "i(va)"]).is_err());
        assert!(parse_wrdata(WRDATA, &["i(va)"]).is_err());
        assert!(parse_wrdata(&WRDATA.replace("0.5 0.0", "0.5"), &names).is_err());
        assert!(parse_wrdata(&WRDATA.replace("-1.0 1e-3", "-1.0 nan"), &names).is_err());
        assert!(parse_wrdata(&WRDATA.replace("-1.0 1e-3", "-1.0 1e-3x"), &names).is_err());
        assert!(parse_wrdata(&WRDATA.replace("2.0e+03", "1.0e+03"), &names).is_err());
        let one_row: String = WRDATA.lines().take(2).collect::<Vec<_>>().join("\n");
        assert!(parse_wrdata(&one_row, &names).is_err());
    }

    #[test]
    fn missing_figure_fails() {
        let v = parse_values("gain = 1\n").unwrap();
        assert!(require(&v, &["gain"]).is_ok());
        assert!(require(&v, &["gain", "phase"]).is_err());
    }
}
