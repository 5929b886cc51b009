use incufo::filter::centring::{OTHER_SHIFT, read_limits, window};
use incufo::ngspice::{require, run};
use incufo::sky130::resistor::{COMBINED_MODELS, COMBINED_NOMINAL, TNOM_C, XHIGH_PO, combined_from_kit, from_kit, model_card_line};
use std::path::{Path, PathBuf};

/// Largest relative gap between the simulated and the body-only ratio.
const TOLERANCE: f64 = 0.002;


/// R at -40, 27 and 125 C of the element `element` (nodes a and 0) fed by 1 uA, after `head`.
fn resistances(run_name: &str, head: &str, element: &str) -> [f64; 3] {
    let mut deck = format!("{run_name}: resistance over temperature\n{head}{element}\nI1 0 a 1u\n.control\nset numdgt=10\n");
    for (name, temp) in [("r_m40", -40), ("r_27", 27), ("r_125", 125)] {
        deck.push_str(&format!("option temp = {temp}\nop\nlet {name} = v(a) / 1u\nprint {name}\n"));
    }
    deck.push_str(".endc\n.end\n");
    let dir = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/test-runs").join(run_name);
    let values = run(&dir, &deck).expect("the deck must run in ngspice");
    let r = require(&values, &["r_m40", "r_27", "r_125"]).expect("every resistance must be printed");
    [r[0], r[1], r[2]]
}

fn pdk_root() -> String {
    std::env::var("PDK_ROOT").expect("PDK_ROOT must name the kit's folder")
}

#[test]
fn simulated_ratios_follow_the_body_coefficients() {
    let (model, tempco) = from_kit().expect("the kit's resistor model must be read");
    println!("{}: {tempco:?}", model.display());

    // the ngspice library's resistor model with the nominal R and C parameters it needs, not the whole library
    let pdk = pdk_root();
    let head = format!(
        ".param sky130_fd_pr__res_xhigh_po__var_mult = 0 MC_MM_SWITCH = 0\n\
         .include {pdk}/sky130A/libs.tech/ngspice/r+c/res_typical__cap_typical.spice\n\
         .include {pdk}/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__res_po.model.spice\n\
         .include {}\n",
        model.display()
    );
    let dir = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("target/test-runs/resistor_tempco");
    let [r_cold, r_room, r_hot] = resistances("resistor_tempco", &head, &format!("XR a 0 0 {XHIGH_PO} w=5.73 l=57.3"));
    println!("R(-40 C) = {r_cold:.3} ohm, R(27 C) = {r_room:.3} ohm, R(125 C) = {r_hot:.3} ohm");

    // Reference temperature as ngspice reports it
    let log = std::fs::read_to_string(dir.join("run.log")).expect("run.log must exist");
    for temp in [-40.0, 27.0, 125.0] {
        let line = format!("Doing analysis at TEMP = {temp:.6} and TNOM = {TNOM_C:.6}");
        assert!(log.contains(&line), "run.log lacks '{line}'");
    }

    for (temp, simulated) in [(125.0, r_hot / r_room), (-40.0, r_cold / r_room)] {
        let body = tempco.body_ratio(temp, TNOM_C);
        let gap = simulated / body - 1.0;
        println!("R({temp} C)/R(27 C): simulated {simulated:.6}, body {body:.6}, gap {:+.4} %", 100.0 * gap);
        assert!(gap.abs() < TOLERANCE, "at {temp} C the simulated ratio {simulated} is {gap:+e} off the body's {body}");
    }

    let limits = read_limits(include_str!("../signoff/biquad.limits.toml")).expect("the f0 rows must be read");
    let (hot, cold) = (r_room / r_hot, r_room / r_cold);
    let w = window(&limits, hot, cold, OTHER_SHIFT).expect("the f0 window must not be empty");
    println!(
        "f0(125 C)/f0(27 C) = {hot:.4}, f0(-40 C)/f0(27 C) = {cold:.4}; with {OTHER_SHIFT} other shift \
         f0 at tt, 27 C must lie in {:.4} ({}) to {:.4} ({}) MHz, centre {:.4} MHz",
        w.lo_mhz, w.lo_row, w.hi_mhz, w.hi_row, w.centre_mhz
    );
}

/// A plain resistor on the combined library's body model card, with the kit's nominal parameters:
/// ngspice applies the card's tc1, tc2 and tnom, which the library's own B-source body drops.
#[test]
fn combined_model_card_by_simulation() {
    let (_, card) = combined_from_kit().expect("the combined library's model card must be read");
    let pdk = pdk_root();
    let models = std::fs::read_to_string(Path::new(&pdk).join(COMBINED_MODELS)).expect("the combined models must be read");
    let line = model_card_line(&models).expect("the model card must be found");
    let head = format!(
        ".param corner_factor = 0 process_mc_factor = 0 MC_PR_SWITCH = 0\n.include {}\n{line}\n",
        Path::new(&pdk).join(COMBINED_NOMINAL).display()
    );
    let [cold, room, hot] = resistances("resistor_model_card", &head, "R1 a 0 resbody r = 20000");
    for (temp, simulated) in [(125.0, hot / room), (-40.0, cold / room)] {
        let hand = card.ratio(temp);
        println!("model card R({temp} C)/R(27 C): simulated {simulated:.6}, by hand {hand:.6}");
        assert!((simulated / hand - 1.0).abs() < 1e-6, "at {temp} C: simulated {simulated}, by hand {hand}");
    }
}

/// The library that signoff loads: its body keeps no temperature coefficient under ngspice, so
/// f0 over temperature can't be judged by signoff's runs (a tool row of signoff/pending).
#[test]
fn combined_library_body_is_flat_over_temperature() {
    let head = incufo::sky130::combined_tt(&pdk_root());
    let [cold, room, hot] = resistances("resistor_combined", &head, &format!("XR a 0 0 {XHIGH_PO} w=5.73 l=57.3"));
    let (hot, cold) = (hot / room, cold / room);
    println!("combined library: R(125 C)/R(27 C) = {hot:.6}, R(-40 C)/R(27 C) = {cold:.6}");
    // the heads alone move: about 0.05 % over the range
    assert!((hot - 1.0).abs() < 2e-3 && (cold - 1.0).abs() < 2e-3, "the combined body follows temperature now: {hot}, {cold}");
}
