===================
Design review table
===================

This table is the project's record of the design reviews of the plan. Every finding has one row,
which gives the failing case, its severity, the fix adopted in the plan and the test or run that
shows it handled. A row is closed when that test or run has passed on the built block and its
figure is entered here together with the run that made it. Where the block is not built yet, the
result reads "not yet" and names the stage of the plan's order of work (the plan, section 8) that
will show it.

The follower's operating point, power-down and supply injection are fixtures of the one ``ac``
deck a point (``benches/cf/ac.sp``), and its THD is measured in the ``tran`` deck
(``benches/cf/tran.sp``). The follower figures below were first entered from the former op, ac
and psr decks. The merged decks were run over the same 45 points and 30 samples
(``signoff run signoff/cf.toml`` in CI at 811f581), and every row's worst figure came out the
same, except rz, whose least moved from 46.449 to 46.450 Mohm.

Severity is ``high`` where a binding row or the sign-off would be wrong or a block would fail in
use, ``medium`` where a figure or budget is off but a later stage would catch it, and ``low`` where
only cost or record-keeping is affected.

Round 1
=======

The findings are those of the plan's design review, round 1.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 18 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - DR-1
     - Supply ripple reaches the BP and HP outputs through VREF, through X2 - X1 across C1 and
       through the Z copies, and no follower row guarded any of these paths.
     - high
     - Window 2 is allocated path by path at 125 C, the followers get rows psr_x and psr_z, VREF
       is ground-referenced, and cf1 and cf2 share one amplifier design.
     - cf ac bench, supply injection fixtures at 45 points. The biquad's supply rows with each
       path printed at 125 C.
     - psr_x 0.084..0.22 mV/V over 135 values, met. psr_z 0.13..9.9 nA/V over 270 values, unmet
       (extracted strays, pending). Extracted, ``signoff run signoff/cf.toml``.
       The biquad's paths are not yet run (stage 6 on the schematic, stage 7 after extraction).
   * - DR-2
     - With cascodes on the copies only, the X-side push-pull runs at a different Vds, so the
       current gain is off by several percent and bypassing the Z cascodes would improve the
       supply rejection instead of failing.
     - high
     - The X side carries the same low-voltage cascodes and bias as every copy, and the planted
       fault bypasses the Z side only.
     - cf ac bench with the X side cascoded as every copy (rows alpha and psr_z). The
       output_cascode_bypassed fault run with its predicted figure.
     - alpha 0.99928..0.99997 (all outputs, 45 points), met. psr_z as DR-1. Extracted,
       ``signoff run signoff/cf.toml``.
       The fault run is not yet built (stage 8).
   * - DR-3
     - The closed forms of the paper's Appendix A, as printed, disagree with the circuit on BP
       and HP because of swapped elements, a misplaced term and a missing sign.
     - medium
     - The non-ideal model solves the follower macromodel nodally, and the corrected closed forms
       are tested against it with unequal parasitics.
     - Unit test of the closed forms against the nodal solution. The model against ngspice .ac
       on LP, BP and HP.
     - The corrected forms agree with the nodal solution within 1.6e-14 with unequal parasitics on
       every follower; the printed BP form is 6.91 times off at 100 kHz (unit tests in
       ``src/nonideal/closed.rs``). A fifth printed error was found: the s^2 term of all three
       denominators needs Rx2 (1/R1' + 1/Rz33), not Rx2 (1/R2' + 1/Rz33). The model against
       ngspice on all five outputs at tt, 27 C, 3.3 V, ss, 125 C, 3.0 V and ff, -40 C, 3.6 V holds
       f0 within 0.71 % and HP at 10 MHz within 0.43 dB; its one-pole current gains miss the
       followers' peaking near 40 MHz (``tests/model_vs_ngspice.rs``, the note on the biquad
       core, section The model against ngspice). Met for the closed forms; the model's accuracy
       above 10 MHz is a listed weakness.
   * - DR-4
     - The front end's rows equal the biquad's, although the input stage's errors in supply
       rejection, distortion, gain and bandwidth add to those of the biquad.
     - medium
     - The input-stage rows are tightened, and the biquad's own targets inside the front end are
       stated.
     - afe rows at 45 points and 30 samples.
     - Not yet: stage 9 for the input-stage rows, stage 10 for the afe rows.
   * - DR-5
     - A settle band taken relative to an output's final current falls below the simulator's
       resolution when that current is only an offset, so the measure fails or reports noise.
     - high
     - Absolute bands on every output and on VREF, "final" taken as the mean over a late window,
       and both events in one run.
     - Start-up fixture of the biquad's tran deck. A test of the settle measure on a synthetic
       waveform with a known settle time.
     - The measure holds its known answers (``tests/startup_lines.rs``): settle times to 1 ns
       with either event last, bumps of 0.099 and 0.101 uA and of 14.9 and 15.1 mV on either
       side of the bands. The deck runs on a stand-in biquad with a behavioural bias, 16.13 to
       17.48 us over the 45 points on the schematic (the note on the biquad core, section The
       tran bench). The real biquad is not yet run (stage 6).
   * - DR-6
     - With EN low only IBIAS and VREF are removed, so the push-pull gates float and the PMOS
       copies conduct into the outputs, or the operating point fails.
     - high
     - An EN pin on every follower, every gate clamped to its rail in power-down, and a new
       follower row pd_iq.
     - cf ac bench, power-down fixture (EN low) at 45 points. The biquad's pd_idd.
     - pd_iq at most 0.0044 uA (sf, 125 C, 3.6 V) over 135 values, limit 0.3 uA, met. Extracted,
       ``signoff run signoff/cf.toml``.
       The biquad's pd_idd is not yet run (stage 6).
   * - DR-7
     - With f0 centred low in its band, the r2_poly_short cut moves f0 too little to leave
       f0_typ, so the planted fault would be missed.
     - medium
     - Every R2 segment is drawn shorter in the fault, which moves f0 well outside the band.
     - The fault run, printing f0 under the fault.
     - Not yet: stage 8.
   * - DR-8
     - The BP peak is so flat near f0 that reading f0 from it on a practical sweep errs by 1%.
     - high
     - f0 is taken as the geometric mean of the BP -3 dB frequencies, which is exact for a
       second-order band-pass.
     - Ideal-follower run, measured f0 against the equation.
     - f0 = sqrt(f_lo f_hi) of the simulated BP at 100 points a decade is 1.000416 MHz against
       1.000351 MHz, +0.0064 % (limit 0.1 %), on both specifications. At 20 points a decade the
       same measure errs by +0.136 %. ``incufo equations specs/paper_example.toml`` and
       ``specs/onchip_1mhz.toml`` (``make equations``, CI run of 141d786), see the note on the biquad's equations,
       section Ideal-follower run. Met for the method. The biquad's own bench is not yet built
       (stage 6).
   * - DR-9
     - The follower's output-offset allocation needs copies too large for the supply, and devices
       that large leave no headroom between the push-pull gates at low supply and cut the
       bandwidth.
     - medium
     - The allocation is relaxed to 1.5 uA (iz_offset_mc), copies are sized from the offset
       first, and separate gate drives are used where a class-AB cell has no headroom.
     - cf ac bench, operating-point fixture over 30 samples (iz_offset_mc). Saturation deck at
       ss, -40 C, 3.0 V. The gm/ID prediction of sigma(Iz) before simulation.
     - iz_offset_mc at most 1.14 uA over 180 values, limit 1.5 uA, met (extracted,
       ``signoff run signoff/cf.toml``). Least margin 81.9 mV at ND_Z1, every cell
       (``make sat``, ss, -40 C, 3.0 V, schematic).
       The margin comes from a deck of its own rather than the ac deck, because it reads device
       internals that extraction renames.
       The followers are now sized by ``incufo size`` from gm/ID tables, copies' length from this
       row: sigma(Iz) of a + output predicted 0.387 uA at L = 2 um against the 0.429 uA budget
       (0.809 uA at 1 um). On that design iz_offset_mc is 1.07 uA most over 180 values, met, and
       the least margin is 93 mV at the push-pull NMOS (``incufo size`` at ss, -40 C, 3.0 V, and
       the former ``make sat``, 93.4 mV). ``make sat`` now runs at 3.0 V on the five processes at
       -40 and 125 C and fails under 50 mV (DR-20): the least margin is 57.3 mV at the PMOS pair's
       tail MP_AT_1 at sf, -40 C (cf1 and cf3; cf2 58.1 mV), with 93.4 and 124.7 mV at ss, -40
       and 125 C (``make sat`` on the sized design, schematic). The single-pair 30-seed check of the prediction gives 1.18 to
       1.45 times the predicted sigma; the pfet gain figure is a listed miss. See the follower's
       design notes, section Sizing from gm/ID tables.
   * - DR-10
     - Loading the models on every sign-off run would take CI over its time cap on two cores.
     - low
     - One deck a point, both start-up events in one run, VSET swept inside the deck and a
       shorter THD transient.
     - Seconds per signoff run and the wall time of ``taskset -c 0,1 bash .ci/run``, in the CI
       budget notes.
     - Closed for the followers. One ``ac`` deck a point and one ``tran`` deck, the fault on
       alpha_typ (one point): CI on 2 cores 1265 s before, 527 s after (``taskset -c 0,1 bash
       .ci/run`` on clean clones of 59e6cef and 811f581). Projection for the four
       configurations about 53 min of 60 (the CI budget notes).
   * - DR-11
     - Temperature compensation through the current gains was named as a fallback although row
       alpha caps that lever, and the R/C corner row spans more than any untrimmed design can
       meet, so it would block every release.
     - medium
     - Centring f0 at tt, 27 C is the only lever, with every other shift held to a stated band.
       f0_rc is no longer a row and is reported in the datasheet.
     - The sizing report prints the centring. Row f0_corners at 125 C and -40 C.
     - ``incufo equations specs/onchip_1mhz.toml`` (CI run of 141d786) prints the window from
       the kit's resistor coefficients. The kit holds two sets (tc1 -1.47e-3/K in the ngspice library, -2.47e-3/K on
       the combined library's model card), and the window that serves both is 0.9645 to 1.0040
       MHz at tt, 27 C, centre 0.9842 MHz (the plan's 0.965 to 0.999 takes 2 % of other shift on
       the hot side). The combined library, which signoff loads, simulates the resistor flat over
       temperature, so row f0_corners stands pending with a ``tool:`` reason and this window
       stands in. See the note on the biquad's equations, section f0 over temperature. Stage 6:
       ``incufo core`` draws C1 and C2 from the nodal model's f0 and moves the drawing once by the
       f0 of the core's own ac deck, so the core at 35 kohm lands at 0.9842 MHz at tt, 27 C, 3.3 V
       (``make core-sim``, the note on the biquad core, section Centring). The model alone would
       have put it at 0.9707 MHz, because it reads f0 1.4 % high with the stage 5 followers.
   * - DR-12
     - The stretch noise target lies below what R2 and the copies alone contribute, and a pending
       row for a stretch row would be refused because stretch rows never fail sign-off.
     - low
     - The noise stretch target is relaxed, and stretch rows stand in pending under the project's
       key stretch:NAME:ROW.
     - Noise of the biquad at 45 points. Pending rows removed only when met.
     - The pending list holds stretch:biquad:noise, stretch:frontend:noise and stretch:afe:noise
       under that key (read, not run).
       The noise figure is not yet run (stage 6).
   * - DR-13
     - If the layout rule check treats the p-substrate as a conductor, AVSS and DVSS merge on
       every correct layout and the check always fails.
     - high
     - The check follows drawn conductors only.
     - Its test. A correct layout with both substrate taps passes, and one with a metal strap
       between AVSS and DVSS fails.
     - Not yet: stage 8.

Second review of the plan
=========================

The second review read the plan and the specification and raised four cases, all of which were
held for the plan. They are entered here because this table is the project's review record. The
arithmetic of case 2 was checked when the case was entered (fn = 20 MHz, Q = 6.3, against the
review's Q of about 6 at 200 uS and 126 MHz GBW).

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 18 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - case 1
     - A self-biased bias cell can stay in its dead state, and a start-up row that compares each
       signal with its own late mean passes a block that never started.
     - high
     - The run is void unless final VREF is within 15 mV and final supply current within 10 % of
       the enabled operating point.
     - Start-up fixtures of the biquad, frontend and afe tran decks.
     - Not yet: stage 6 (bias cell and biquad), stage 9 (input stage) and stage 10 (front end).
       Open, listed in the pending rows biquad, frontend and afe startup.
   * - case 2
     - With 10 pF at SENSOR the regulated-cascode stage becomes a second-order loop that peaks
       by 16 dB, while its rows, benched without that capacitance, pass.
     - high
     - 10 pF at SENSOR in every rgc and afe bench, and a 0.5 dB peaking limit in the rgc ac
       bench.
     - rgc ac bench and the afe benches.
     - Not yet: stage 9 (rgc) and stage 10 (afe). Open, listed in the pending rows frontend bw
       and afe hp_gain.
   * - case 3
     - Copying both push-pull devices to Z gives an output of the wrong sense, and a row that
       reads alpha as a magnitude passes it.
     - high
     - The + outputs are built through crossed cascoded mirrors, the ac bench prints signed
       alpha = sense x Re(Iz/Ix), and fault cf1_z1_wrong_sense (Z1 of cf1 built as -) is
       planted in the cf configuration. The biquad's ac bench prints signed gains.
     - ``signoff run signoff/cf.toml``, faults. The biquad's ac bench.
     - Fixed for the followers. Fault cf1_z1_wrong_sense is caught by row alpha_typ at
       -0.99996 (tt, 27 C, 3.3 V, one point, 1 of 6 outputs outside; ``signoff run
       signoff/cf.toml`` in CI at 811f581, faults). It was caught by row alpha at 45 points
       before (-0.99997 at ss, -40 C, 3.6 V).
       The biquad's part is not yet built (stage 6, pending row biquad hp_gain).
   * - case 4
     - When VSET is swept at the operating point only, the input stage can clip at
       VSET = 1.2 V with every row passing.
     - high
     - Every rgc and afe bench runs VSET = 0.8, 1.0 and 1.2 V.
     - Every rgc and afe bench.
     - Not yet: stage 9 (rgc) and stage 10 (afe). Open, listed in the pending rows frontend
       gain, bw, zout, thd, psr and startup.

Round 2
=======

The findings are those of the plan's design review, round 2, which read the changed plan and the
figures of the landed followers. Apart from the followers nothing is built yet, so each row names
the stage that will show it and, where the follower's design notes record a related run, what
that run covers.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 18 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - DR-14
     - Window 5 set CF2's Rx against the resistor at 27 C, but Rx is largest and R smallest at
       ss, 125 C, 3.0 V, where the landed follower costs the HP gain far more than the budget.
     - medium
     - The budget is stated at the Rx-worst corner with that corner's resistor, and the sizing
       evaluates window 5 at all 45 points with R(T).
     - Resistor table at the 45 points (stage 4). Rx of CF2 at ss, 125 C, 3.0 V against the
       bound (stage 5).
     - Stage 4: the resistor table evaluates window 5 at the 45 points with R(T) (``make level``,
       the note on the biquad core, section Resistor level). At ss, 125 C, 3.0 V with R1 at 0.784x
       and 80 fF at A, CF2's X impedance at 10 MHz may be at most 0.97 kohm at 35 kohm and 1.00 kohm at
       40 kohm. CF2 has 5.99 kohm there (Rx 5.63 kohm, ``incufo model`` at that point), and the
       model gives HP at 10 MHz of -1.82 dB at 35 kohm. Stage 5: cf2's pairs at five times
       cf1's current with a zero in X's admittance give \|Zx\| at 10 MHz of 1164 ohm at ss, 125 C,
       3.0 V after extraction (row zx2_10m of the cf configuration, at most 1300 ohm, met at 45
       points). The 0.97 kohm of the 35 kohm level with 80 fF at A is not met; it stands in
       pending under cf:spec:rx. The model then gives HP at 10 MHz of -0.53 dB at 35 kohm, and
       reads HP about 0.5 dB high there (the note on the biquad core, section With the stage 5
       followers). Stage 6: the core's own ac deck with R(T) by segment length and an 80 fF MIM
       at A gives HP at ss, 125 C, 3.0 V of -0.990 dB at 35 kohm with the model card's R(T), best
       within 0.003 dB from 30 to 35 kohm and past -1 dB above 38 kohm, so the level is 35 kohm
       (the note on the biquad core, section Resistor level, fixed).
   * - DR-15
     - The terms of the afe hp_gain row (input-stage pole and gain, CF2's alpha bandwidth and
       window 5) add up past its limit, and the input stage's output capacitance adds to node A.
     - medium
     - One chain from the sensor to IHP is set out in the plan, section 7, with a design target
       for each term inside the rows.
     - afe hp_gain at 45 points. The chain's terms printed by the stage 4 model for the afe.
     - Stage 4 prints the chain at 35 kohm term by term (the note on the biquad core, section
       Resistor level): -0.761 dB on the budget against -0.8 dB, and -2.143 dB with today's cf2,
       whose window 5 term is 24.3 % (budget 6 %) and whose gain bandwidth is 58.6 MHz at ss,
       125 C, 3.0 V in the macromodel (target 70 MHz). afe hp_gain is not yet run (stage 10).
       Row alpha_bw stays unmet after extraction (44.4 MHz at ss, 125 C, 3.0 V). Stage 5: row
       alpha_bw is met after extraction (53.3 MHz least, sf, 125 C, 3.0 V), and cf2 reaches
       59.9 MHz at ss, 125 C, 3.0 V against the chain's 70 MHz (101 MHz on the schematic). The
       model's chain closes at -0.69 dB at 35 kohm, but the model reads HP about 0.5 dB high
       with the stage 5 followers.
   * - DR-16
     - Node B swings with R2 and the signal current, and at the largest R and -40 C it goes
       past the outputs' compliance at 3.0 V.
     - medium
     - R is bounded by the swing in the sizing tool and chosen after the follower's redesign,
       with V_top measured again on the redesigned follower.
     - thd_lp at -40 C, 3.0 V. The compliance sweep of the follower's outputs at 3.0 V on all
       five processes.
     - Stage 4 tabulates the swing at A and B over R at the 45 points with offsets (3 sigma of the
       X3 current 2.23 uA): 35 kohm leaves 54 mV of the 0.55 V room at ss, -40 C, 3.0 V, and
       40 kohm is 18 mV over, so the table favours 35 kohm (the closed form gives 37.5 kohm).
       Stage 5: ``make compliance`` on the redesigned followers (3.0 V, five processes, -40 and
       125 C, schematic) gives V_top of 2.403 V at least at -40 C and 2.169 V at 125 C (ss), and
       V_bottom of 0.554 V at most (the follower's design notes, section Output compliance). The
       bound rises to about 58 kohm. Stage 6 fixes R with it and runs thd_lp; the level study
       still takes the plan's 2.1 V. Stage 6: ``make compliance`` again gives V_top 2.169 V
       (ss, 125 C) and the bottom edge 0.554 V, and ``make level`` reads them from the runs. With
       the least V_top at every point the swing holds up to 43 kohm under the model card's R(T)
       and 45 kohm under the ngspice library's set. At the 35 kohm chosen for window 5, 123 mV are left beyond
       the 50 mV margin at ss, -40 C, 3.0 V (the note on the biquad core, section Resistor level,
       fixed). thd_lp waits for the biquad's tran bench.
   * - DR-17
     - Raising the loop transconductance at the same X capacitance and gate-node pole raises the
       Q of the unloaded loop, so the follower peaks where row alpha_peak (10 pF at X) does not
       look and the biquad's X nodes are light.
     - high
     - The gate-node pole must rise with G (driver current or a fast second path), and the ratio
       route alone is ruled out. Peaking with X unloaded and with the biquad's X loads is held by
       rows of the cf configuration. The extra current goes to cf2 alone and into the idd
       projection.
     - Stage 5 attempts print both peakings, the X impedance of CF2 at the hp_gain frequency and the
       biquad's idd projection.
     - Stage 5: rows alpha_peak_open (X open) and alpha_peak_load (X1, X3 with 35 kohm to VREF,
       X2 with C1 and R1 in series to VREF), at most 1 dB at 45 points, are met after extraction
       with 0.39 and 0.13 dB (sf, -40 C, 3.0 V), where the landed loop peaked 3.2 to 5.0 dB. The
       gate-node pole is not raised; a zero in X's admittance (a triode NMOS under the X
       capacitor) cancels it. Three attempts with their figures are in the follower's design
       notes, section cf2 and the HP row. cf2 draws 245.5 uA at most, and the biquad's idd
       projects to about 518 uA of 600 with the bias cell (signoff run of the stage 5 tree).
   * - DR-18
     - When THD and start-up share one transient, a sine placed last leaves no quiet window for
       "final" and a sine placed first makes the supply ramp start from a charged circuit.
     - high
     - THD and start-up are two fixtures of the tran deck, each on its own supplies and bias, so
       the start-up fixture ramps from zero and keeps a quiet tail.
     - A test case in which the start-up fixture never starts must fail the tran deck's start-up
       figure.
     - The tran deck voids the run unless VREF and the supply current end at the operating
       point's after both events. On the stand-in biquad with its start-up removed
       (``tests/startup_mutants.rs``) the run is void at tt, 27 C, 3.3 V, and by signoff sim also
       at ss, -40 C, 3.0 V and ff, 125 C, 3.6 V. The case is pointed at the real bias cell when
       it is built (stage 6).

Round 3
=======

The findings are those of the plan's design review, round 3, which read the changed plan after
stage 5 and the project's measured figures. Rows DR-19 to DR-21 are closed in the stage that made
the followers' runs fit their budget; the others name the stage that will show them.

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 18 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - DR-19
     - A power-down check that wants every gate of a biased device within 50 mV of its off rail
       fails the correct follower, whose pairs sit on VREF and X with EN low.
     - medium
     - The check works from the generator's clamp lists: each clamped net within 50 mV of its
       rail, and every other biased device in series with a device gated by a clamped net.
     - ``make powerdown`` (in ``make test``) at tt, 27 C, 3.3 V, ss, -40 C, 3.0 V and ff,
       125 C, 3.6 V on the schematic, with its tests: the wrong-net keeper and a tail unit moved
       off nb, each a patch in ``tests/mutants/powerdown``.
     - The landed cells pass. The worst clamped net sits 0.21 uV, 0.10 uV and 27 uV from its
       rail at the three points (``make powerdown`` on the sized design). The keeper patch leaves
       vcp2 at 2.767 V, 533 mV from AVDD at tt, 27 C, 3.3 V, and fails naming cf1 vcp2; the tail
       patch fails the structural rule naming cf1 MN_AT_3 (``tests/powerdown_mutants.rs``). The
       rule is stated in the follower's design notes, section Power-down. The fixture puts no
       current into IBIAS with EN low, as the bias cell of stage 6 must not either.
   * - DR-20
     - A saturation check at ss, -40 C, 3.0 V alone passes a design that loses its margin only
       when hot.
     - medium
     - ``make sat`` runs at 3.0 V on the five processes at -40 and 125 C and fails on the least
       margin under 50 mV.
     - ``make sat`` (in ``make test``), with a case that fails only at 125 C and the
       cf1_z1_second_cascode_long mutation as a patch in ``tests/mutants/sat``.
     - The landed cells pass with 57.3 mV least, at the PMOS pair's tail MP_AT_1 at sf, -40 C
       (cf1 and cf3; cf2 58.1 mV), and 93.4 and 124.7 mV at ss, -40 and 125 C. The hand sizes
       fail at ss, 125 C only (MPC2_X, 32.7 mV), and the mutation fails with 19.0 mV at ss, -40 C
       at MPOC_Z1, the cascode under the lengthened device (``make sat`` and
       ``tests/sat_check.rs``, ``tests/sat_mutants.rs``).
   * - DR-21
     - At the follower's seconds a run, the biquad's and the front end's runs take CI past its
       60 minutes on 2 cores.
     - medium
     - Budgets a run per deck (plan, section 6), one instance a deck with fixtures by alter, THD
       over as few periods as the output needs, the start-up transient no longer than its limit
       and a margin.
     - Seconds a run of the follower's decks before and after, and ``taskset -c 0,1 bash
       .ci/run`` on a clean clone (the CI budget note).
     - The follower's ``ac`` deck shares its first operating point with every later fixture (a
       nodeset on every inner net, written in by ``incufo build``) and its ``tran`` deck runs 1.2
       periods. Alone on a core at tt, 27 C, 3.3 V, extracted, a run went from 13.4 to 4.0 s
       (``ac``) and from 14.5 to 6.2 s (``tran``); inside CI the run folders give 4.7 and 6.8 s
       against budgets of 10 and 8 s. Every row's worst figure is unchanged (psr_x 0.20229 to
       0.20233 mV/V). ``taskset -c 0,1 bash .ci/run`` on a clean clone of bd11077 took 726 s
       (29.9 min at 54ff95b), spec 348 s against 1403 s. The projection for the four
       configurations is about 53 minutes (the CI budget note). The biquad's decks are measured
       in stage 6.
   * - DR-22
     - Nested rings: a check for one closed loop around every analog device passes a follower
       whose own ring lost a segment.
     - medium
     - The check finds every AVSS p+ ring and fails on an open one, on an analog device outside
       the outer ring and on a follower's device outside its own.
     - One test case a ring with a segment removed; the whole block passes.
     - Not yet: stage 8 brings the followers' rings with the ring check and guard_ring_segment.
   * - DR-23
     - signoff's library keeps res_xhigh_po flat over temperature, so every row that R sets is
       judged with R at its 27 C value.
     - high
     - An own check runs the biquad's decks with each resistor body scaled to the kit's R(T) at
       -40 and 125 C and holds those rows, which carry the tool: reason.
     - The scaled resistor against the ngspice library's; the check's rows in CI.
     - Not yet: after stage 6, on the biquad that stage builds.
   * - DR-24
     - Wider units for cf2's tails mirror correctly only from a reference of the same unit, and
       that branch costs current.
     - low
     - The plan notes the reference branch and its cost, and the idd projection carries it.
     - ``make bias`` on changed cells and the idd projection.
     - Not taken: the follower's runs met their budget by one operating point for every fixture
       (DR-21), so cf2 keeps its one-finger units and no reference branch was added. Wider units
       stay a saving for the biquad's decks.
   * - DR-25
     - The order of work put the ring check and the four faults after the parts they test.
     - low
     - The ring check and guard_ring_segment come with the followers' rings (stage 8), the
       supply check and the three row faults with the biquad's layout (stage 9).
     - The faults check of the configuration that holds each part.
     - Not yet: stages 8 and 9.
   * - DR-26
     - psr_z after extraction: the junctions alone give 3.74 nA/V against 3, so the wiring rule
       cannot mend the row.
     - medium
     - The Z-side cascodes are sized again against their extracted junctions, beside the wiring
       rule.
     - cf psr_z after extraction, and each quiet net's capacitance to AVDD before and after.
     - Not yet: stage 8. psr_z stays pending at 14.4 nA/V (sf, -40 C, 3.0 V, cf2 Z1).
   * - DR-27
     - A constant-gm reference on res_xhigh_po moves its current with temperature in signoff's
       view and far more on chip, past the 600 uA of idd.
     - high
     - The bias cell's reference uses no res_xhigh_po and holds its current within about 10 %
       over the 45 points.
     - The biquad's idd row at the 45 points, and the reference current printed by its ac deck
       and by the R(T) check.
     - Partly. The bias cell uses no resistor: its beta multiplier's resistor is two NMOS in
       triode whose gates follow an NMOS and a PMOS diode. Its output current stays within about
       2.5 % over temperature and 1.5 % over supply at tt, but the NMOS against PMOS corners move it
       from 8.0 uA (fs, -40 C, 3.0 V) to 11.9 uA (sf, -40 C, 3.6 V), so not within 10 % over the 45
       points. idd holds on the schematic, 415.7 to 582.3 uA over the 45 points and at most
       588.6 uA over 30 samples (signoff run signoff/biquad.toml, stage 6); its mismatch spread,
       41 uA, comes mostly from the reference. The ac deck does not
       print the reference current yet, and the R(T) check is issue 17.

Found in use
============

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 22 18 24

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - EN-1
     - DVDD under AVDD half-opens the PMOS switches on ``ena``: f0 0.584 MHz at fs, 125 C.
     - high
     - Level shifter onto AVDD, and a domain rule in the build.
     - ``ac`` passes with DVDD under AVDD.
     - Held at every pass, schematic.
   * - DOC-1
     - Pin table left DVDD and IIN's load open; pending rows called met what extracted followers miss.
     - medium
     - Ranges stated; rows narrowed.
     - Reading; no run.
     - Documents only.

Mutations let through by the met rows
=====================================

The nine mutations of the review's mutation score and the check that closes each are listed below.
Every one is a single change to a built netlist whose effect stays inside every limit, so no
specification row can catch it. They are caught by the bias check (``make bias``, run by
``make test``), which simulates the built netlists at tt, 27 C, 3.3 V and holds the drain current
of every biased device within a band of its design current: 10 % for bias units, tails, pairs and
driver diodes, and 15 % for the push-pull copies and the + output mirrors that carry their current.
The copies run with about 0.7 V less across them than their driver diodes, so they carry about
9 % less than the design value (worst -9.17 % at MPO_Z1, every cell). On the design the worst unit is MN_LX_1 at -3.49 %.

Each mutation is a patch in ``tests/mutants``, applied to fresh netlists by the test
``every_mutant_fails_naming_its_device_and_the_design_passes`` (``tests/bias_mutants.rs``), which
must see the check fail naming the mutated device and pass on the design. The deviations below
were printed by ``incufo bias`` on the mutated netlists of that test.

.. list-table::
   :header-rows: 1
   :widths: 26 30 30 14

   * - mutation
     - effect on the met rows (review)
     - bias check
     - result
   * - cf1_nmos_tail_unit_missing: MN_AT_2 removed
     - iq_cf1 92.9 to 89.5 uA
     - MN_AT_2 missing from the netlist, and 12 more devices outside (the NMOS pair's X-side
       diode units MP_LX at -12.1 %)
     - caught
   * - cf3_x_mirror_unit_wide: MP_LX_5 4 to 5.2 um
     - vx_offset 1.56 to 2.15 mV
     - MP_LX_5 at +16.0 %
     - caught
   * - cf3_gn_mirror_unit_wide: MN_SN_4 2 to 2.6 um
     - vx_offset 1.56 to 3.87 mV
     - MN_SN_4 at +25.0 %
     - caught
   * - cf3_tail_unit_gate_on_output_node: MN_AT_4 gate on sno_Z2
     - iq_cf3 114.7 to 110.4 uA
     - MN_AT_4 at -100 %, and 12 more devices outside
     - caught
   * - cf1_tail_unit_long: MN_AT_7 2 to 4 um long
     - iq_cf1 92.9 to 91.1 uA
     - MN_AT_7 at -54.2 %
     - caught
   * - cf3_bias_diode_unit_narrow: MN_B_3 2 to 1.4 um
     - iq_cf3 114.7 to 122.6 uA
     - MN_B_3 at -27.1 %
     - caught
   * - cf2_x_mirror_unit_wide: MP_LX_3 4 to 5.2 um
     - vx_offset 1.56 to 2.15 mV
     - MP_LX_3 at +16.0 %
     - caught
   * - cf1_ptail_unit_wide: MP_AT_2 4 to 5.2 um
     - iq_cf1 92.9 to 93.3 uA
     - MP_AT_2 at +19.2 %
     - caught
   * - cf1_bias_diode_unit_missing: MN_B_5 removed
     - iq_cf1 92.9 to 116.3 uA
     - MN_B_5 missing from the netlist, and 66 more devices outside (MN_BVP at +26.0 %)
     - caught

The check reads device currents, which only the schematic names, so it runs on the netlists as
built and not after extraction. LVS holds the extracted devices to the same sizes and nets. The
design currents come from the sizes, not from the netlist, so a change in the generator that
reaches both views is caught where it moves a current away from the value the sizes give.


Two survivors of the review's random draw on the built cells, cf3_x_cascode_narrow and
cf3_x_capacitor_narrow, passed every row at the six points that the review ran. We ran both at the
45 points of the rows, before and after extraction, and worked out what each mutation does.

The runs named in the two subsections below are these. The mutants' scratch configurations are
copies of ``signoff/cf.toml`` that point cf3 at a mutated netlist, and they are not committed. The
landed figures of run E agree with the CI run of 54ff95b (alpha 0.99914, alpha_bw 53.28 MHz,
alpha_peak 0.362 dB, alpha_peak_open 0.392 dB, rz 40.66 Mohm, thd 0.115 %).

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - run
     - command and netlist
   * - S
     - ``signoff sim CONFIG ac tran --schematic --samples 0 --corner tt,ss,ff,sf,fs --at
       temp=-40,27,125 --at vdd=3.0,3.3,3.6`` (45 points), on the built netlists (commit d959e98).
   * - E
     - the same without ``--schematic``, on signoff's extraction.
   * - H
     - the deck of ``make sat`` (DR-20) at 3.0 V on the five processes at -40 and 125 C, schematic.
   * - P
     - a scratch deck printing Vds and Vdsat of cf3's X-side PMOS stack and of its copies at the
       points of run H, and their least margin during the THD transient of the ``tran`` bench.
   * - Z
     - a scratch deck with the X-open fixture of the ``ac`` bench on cf3 alone, printing its \|Zx\|
       at 10 MHz, at the 45 points.

cf3_x_cascode_narrow
--------------------

The mutation draws cf3's X-side PMOS cascode MPC_X 5.6 um wide instead of 8 um, and the copies keep
8 um. The narrower cascode needs more gate drive for the same current, so its source sits higher,
and MP_X runs with 23 to 35 mV less Vds than the copies' MP_Zk at 3.0 V (run P, quiescent). This
is the X replica's Vds mismatch that DR-2 removed. The copies therefore carry a little more than
MP_X, and every cf3 output's current gain rises by 0.31 %. Under the 10 uA THD signal the X-side
PMOS current swings from 1.5 to 12.3 uA, and at the peak MP_X is left with 37.4 mV of saturation
margin against 72.9 mV in the landed cell and 71.6 mV in the copy (run P, sf, -40 C, 3.0 V). The
mismatch then changes over the period, which the copies pass on as distortion.

Run E of the mutant uses the extracted cf3 with MPC_X's width, diffusion areas and perimeters
scaled to 5.6 um, given to signoff as cf3's own extracted netlist. The generator cannot draw this
mutation alone, because one size key sets every PMOS cascode of the three cells, so the wiring is
the landed layout's.

.. list-table::
   :header-rows: 1
   :widths: 30 14 24 16 16

   * - figure (run)
     - limit
     - point
     - landed
     - mutated
   * - thd (E)
     - 0.3 %
     - sf, -40 C, 3.0 V
     - 0.083 %
     - 0.281 %
   * - thd, worst of 45 points (E)
     - 0.3 %
     - as given with each figure
     - 0.115 % (ff, 125 C, 3.0 V)
     - 0.281 % (sf, -40 C, 3.0 V)
   * - thd (S)
     - 0.3 %
     - sf, -40 C, 3.0 V
     - 0.082 %
     - 0.281 %
   * - alpha, cf3 Z1 and Z3 (E)
     - 0.98 to 1.02
     - sf, -40 C, 3.0 V
     - 0.99914, 0.99996
     - 1.00225, 1.00307
   * - alpha_bw, cf3 Z1 (E)
     - at least 50 MHz
     - sf, 125 C, 3.0 V
     - 53.28 MHz
     - 52.94 MHz
   * - iz_offset, cf3 (E)
     - 1.5 uA
     - worst of 45 points
     - 0.016 uA
     - 0.034 uA
   * - vx_offset, cf3 (E)
     - 10 mV
     - ff, 125 C, 3.0 V
     - 1.67 mV
     - 1.57 mV
   * - psr_x, cf3 (E)
     - 1 mV/V
     - sf, -40 C, 3.0 V
     - 0.202 mV/V
     - 0.195 mV/V
   * - psr_z, cf3 (E, row pending)
     - 3 nA/V
     - ss, 125 C, 3.0 V
     - 8.52 nA/V
     - 8.50 nA/V
   * - least saturation margin of cf3 (H)
     - 50 mV (``make sat``)
     - sf, -40 C, 3.0 V
     - 57.3 mV (MP_AT_5)
     - 57.3 mV; within 0.16 mV of the landed cell at all ten points
   * - MP_X and MPC_X margin, quiescent (P), least of ten points
     - 50 mV (``make sat``)
     - ff and sf, -40 C, 3.0 V
     - 193.0 and 142.9 mV
     - 170.1 and 136.2 mV
   * - MP_X margin during the THD period (P)
     - not a row
     - sf, -40 C, 3.0 V
     - 72.9 mV
     - 37.4 mV

No row of the specification fails after extraction at any of the 45 points. The row that moves
most is thd, which keeps 6 % of its limit at sf, -40 C, 3.0 V. The current gains stay inside row
alpha's 2 %, which is the followers' share of the biquad's f0 error, and by hand a 0.31 % rise of
cf3's gains moves f0 by about 0.15 %. The bias check passes (``incufo bias``, no current moves),
and the saturation check (``make sat``) with its 50 mV limit does not catch the mutation either,
because it reads the quiescent point, where MP_X and MPC_X keep 170 and 136 mV. The limits that the
mutation stays within are the follower's allocations of the biquad's rows, so no specified figure
needs to catch it. A check of the Vds match between MP_X and every MP_Zk at the operating point
would catch it (23 to 35 mV here, under 0.2 mV in the landed cells), but that check is not written.

THD has no mismatch row in the follower's configuration. In a scratch run of the ``tran`` bench
with 30 mismatch samples at tt, -40 C, 3.0 V (schematic), the landed cells already go over 0.3 %
in 68 of 180 values, up to 1.35 % (cf2) and 0.86 % for cf3. The mutant takes cf3 to 1.03 % and 50
of its 90 values over 0.3 %, against 38 landed. The biquad's thd_lp_mc row is where this is
judged.

cf3_x_capacitor_narrow
----------------------

The mutation draws cf3's X capacitor MP_CX 21 um wide instead of 30 um (three fingers of 7/10
instead of 10/10) over the triode NMOS MN_RZ. Cx falls to 0.7 times, so the loop's crossover
G/Cx and the zero at 1/(Rz Cx) both move up by 1.43 times. On the schematic the gate-node pole
lies far enough above them that no output peaks. After extraction the gate nodes' wiring lowers
that pole, and the zero no longer cancels it: with X open, cf3's - output peaks 2.1 dB near 45 MHz
at tt, 27 C, 3.3 V. The 10 pF fixture sets the loop with its own capacitor, so row alpha_peak does
not move.

Run E of the mutant uses a layout drawn by the generator with the capacitor's finger at 7 um (a
copy of the design table, which also changes cf1 and cf2, of which only cf3 was taken), extracted
by signoff with DRC and LVS clean. cf3's wiring is therefore the mutant's own.

.. list-table::
   :header-rows: 1
   :widths: 30 14 24 16 16

   * - figure (run)
     - limit
     - point
     - landed
     - mutated
   * - alpha_peak_open, cf3 Z3 (E, own row)
     - 1 dB
     - fs, -40 C, 3.6 V
     - 0.302 dB
     - 2.224 dB
   * - alpha_peak_open, cf3, worst output (E, own row)
     - 1 dB
     - least of 45 points (sf, 125 C, 3.0 V)
     - 0.018 dB
     - 1.858 dB
   * - alpha_peak_load, cf3 Z3 (E, own row)
     - 1 dB
     - fs, -40 C, 3.6 V
     - 0 dB
     - 1.260 dB (30 of 45 points over 1 dB)
   * - alpha_peak, cf3 (E)
     - 1 dB
     - ss, 125 C, 3.0 V
     - 0.0050 dB
     - 0.0047 dB
   * - alpha_peak_open, cf3 (S)
     - 1 dB
     - fs, 125 C, 3.0 V
     - 0.00007 dB
     - 0.00002 dB
   * - alpha_bw, cf3 Z1 (E)
     - at least 50 MHz
     - sf, 125 C, 3.0 V
     - 53.28 MHz
     - 57.63 MHz
   * - rx, cf3 (E, row pending)
     - 200 ohm
     - ss, 125 C, 3.0 V
     - 5630 ohm
     - 5633 ohm
   * - cf3 \|Zx\| at 10 MHz (E, run Z)
     - not a row
     - ss, 125 C, 3.0 V
     - 5916 ohm
     - 6167 ohm
   * - rz, cf3 Z3 (E)
     - at least 5 Mohm
     - fs, -40 C, 3.0 V
     - 40.66 Mohm
     - 39.52 Mohm
   * - psr_z, cf3 (E, row pending)
     - 3 nA/V
     - ss, 125 C, 3.0 V
     - 8.52 nA/V
     - 8.96 nA/V
   * - thd, cf3 (S)
     - 0.3 %
     - ff, 125 C, 3.0 V
     - 0.114 %
     - 0.113 %

The project's own rows alpha_peak_open and alpha_peak_load catch this mutation in the extracted
sign-off (``signoff run signoff/cf.toml``, run by ``make test``). alpha_peak_open fails at every
one of the 45 points (cf3 1.86 to 2.22 dB) and alpha_peak_load at 30 of them (up to 1.26 dB). No
row of the specification catches it, and no row fails on the schematic. A mutation of the netlist
alone, with the layout left at 30 um, fails LVS (MP_CX W=21 in the schematic against W=30 drawn).
The same holds for MPC_X above.

cf1_vcp2_keeper_gate_wrong and cf1_z1_second_cascode_long
---------------------------------------------------------

The other two survivors are caught by the checks that DR-19 and DR-20 asked for, each with its
mutation as a patch that a test applies to fresh netlists.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - mutation
     - check and figure
     - test
   * - cf1_vcp2_keeper_gate_wrong: MP_KVCP2's gate on spd_Z1 instead of EN
     - ``make powerdown``: with EN low vcp2 sits at 2.767 V, 533 mV from AVDD at tt, 27 C, 3.3 V
       (722 mV at ss, -40 C, 3.0 V and 343 mV at ff, 125 C, 3.6 V), against 50 mV; fails naming
       cf1 vcp2
     - ``tests/powerdown_mutants.rs``, patch in ``tests/mutants/powerdown``
   * - cf1_z1_second_cascode_long: MPOC2_Z1 1 um long instead of 0.5 um
     - ``make sat``: MPOC_Z1, the cascode under the lengthened device, keeps 19.0 mV at ss, -40 C,
       3.0 V (6.8 to 24.8 mV over the ten points), against 50 mV; fails naming cf1 MPOC_Z1
     - ``tests/sat_mutants.rs``, patch in ``tests/mutants/sat``
