cf sat: least saturation margin Vds - Vdsat of the devices of cf1, cf2, cf3 meant to be saturated
* Schematic only (--schematic): it reads device internals (@m...[vds], [vdsat]), which extraction renames.
* Plan (architecture.md, "The follower"): check it at ss, -40 C, 3.0 V, e.g.
*   signoff sim signoff/cf.toml sat --schematic --corner ss --at vdd=3.0 --at temp=-40
* Fixture: as op.sp, enabled, X open, every output held at 1.5 V. No row reads it.
* Prints per cell sat_margin_mv = min over the listed devices of |Vds| - |Vdsat|, in mV, and an echo line
* "sat_least: CELL DEVICE (ROLE)" naming the device where it is least.
* The lists below name the devices of the cells by role: switches (EN clamps, the EN inverter) and MOS or
* MIM capacitors are left out. They are the stand-in's (/work/scratch/bench/standin.spice): rewrite them
* with the real cells. A listed device that a cell lacks is an ngspice error and voids the run; a device
* left off a list is not checked.
.param ibias=10u

VREF vref 0 1.5
VEN en 0 {vdd}

VDD_S1 avdd_s1 0 {vdd}
IB_S1 0 ibias_s1 {ibias}
XS1 avdd_s1 0 en ibias_s1 vref x_s1 z1_s1 z2_s1 cf1
VZ1_S1 z1_s1 0 1.5
VZ2_S1 z2_s1 0 1.5

VDD_S2 avdd_s2 0 {vdd}
IB_S2 0 ibias_s2 {ibias}
XS2 avdd_s2 0 en ibias_s2 vref x_s2 z1_s2 cf2
VZ1_S2 z1_s2 0 1.5

VDD_S3 avdd_s3 0 {vdd}
IB_S3 0 ibias_s3 {ibias}
XS3 avdd_s3 0 en ibias_s3 vref x_s3 z1_s3 z2_s3 z3_s3 cf3
VZ1_S3 z1_s3 0 1.5
VZ2_S3 z2_s3 0 1.5
VZ3_S3 z3_s3 0 1.5

.control
set num_threads=1
op
* device, its kind (n: nfet_g5v0d10v5, p: pfet_g5v0d10v5) and role, one column each, in the same order
set dev1 = ( xmb0 xmb1 xmb2 xmt xma xmb xml1 xml2 xmp0 xmn0 xmn1 xmm1a xmm1b xms1 xmp2 xmn2 )
set fet1 = ( n n p n n n p p p n n p p n p n )
set role1 = ( "IBIAS diode" "PMOS-bias sink" "PMOS-bias diode" "amplifier tail" "amplifier input at X" "amplifier input at VREF" "amplifier load diode" "amplifier load out" "X-stage source" "X-stage sink" "Z1+ copy" "Z1+ mirror diode" "Z1+ mirror out" "Z1+ sink" "Z2- source" "Z2- sink" )
set dev2 = ( xmb0 xmb1 xmb2 xmt xma xmb xml1 xml2 xmp0 xmn0 xmn1 xmm1a xmm1b xms1 )
set fet2 = ( n n p n n n p p p n n p p n )
set role2 = ( "IBIAS diode" "PMOS-bias sink" "PMOS-bias diode" "amplifier tail" "amplifier input at X" "amplifier input at VREF" "amplifier load diode" "amplifier load out" "X-stage source" "X-stage sink" "Z1+ copy" "Z1+ mirror diode" "Z1+ mirror out" "Z1+ sink" )
set dev3 = ( xmb0 xmb1 xmb2 xmt xma xmb xml1 xml2 xmp0 xmn0 xmn1 xmm1a xmm1b xms1 xmn2 xmm2a xmm2b xms2 xmp3 xmn3 )
set fet3 = ( n n p n n n p p p n n p p n n p p n p n )
set role3 = ( "IBIAS diode" "PMOS-bias sink" "PMOS-bias diode" "amplifier tail" "amplifier input at X" "amplifier input at VREF" "amplifier load diode" "amplifier load out" "X-stage source" "X-stage sink" "Z1+ copy" "Z1+ mirror diode" "Z1+ mirror out" "Z1+ sink" "Z2+ copy" "Z2+ mirror diode" "Z2+ mirror out" "Z2+ sink" "Z3- source" "Z3- sink" )

let k = 0
let least = 1e9
foreach dev $dev1
  let k = k + 1
  set fet = $fet1[$&k]
  let mrg = (abs(@m.xs1.{$dev}.msky130_fd_pr__{$fet}fet_g5v0d10v5[vds]) - abs(@m.xs1.{$dev}.msky130_fd_pr__{$fet}fet_g5v0d10v5[vdsat]))*1000
  if mrg < least
    let least = mrg
    set where = "$dev ($role1[$&k])"
  end
end
let sat_margin_mv = least
print sat_margin_mv
echo "sat_least: cf1 $where"

let k = 0
let least = 1e9
foreach dev $dev2
  let k = k + 1
  set fet = $fet2[$&k]
  let mrg = (abs(@m.xs2.{$dev}.msky130_fd_pr__{$fet}fet_g5v0d10v5[vds]) - abs(@m.xs2.{$dev}.msky130_fd_pr__{$fet}fet_g5v0d10v5[vdsat]))*1000
  if mrg < least
    let least = mrg
    set where = "$dev ($role2[$&k])"
  end
end
let sat_margin_mv = least
print sat_margin_mv
echo "sat_least: cf2 $where"

let k = 0
let least = 1e9
foreach dev $dev3
  let k = k + 1
  set fet = $fet3[$&k]
  let mrg = (abs(@m.xs3.{$dev}.msky130_fd_pr__{$fet}fet_g5v0d10v5[vds]) - abs(@m.xs3.{$dev}.msky130_fd_pr__{$fet}fet_g5v0d10v5[vdsat]))*1000
  if mrg < least
    let least = mrg
    set where = "$dev ($role3[$&k])"
  end
end
let sat_margin_mv = least
print sat_margin_mv
echo "sat_least: cf3 $where"
.endc
.end
