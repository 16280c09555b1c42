* Current into the amplifier input at rest, by source, with the core between sources
* The stack's POhm nodes have no DC operating point at slow_cold, so the core rests for 500 s from
* a ramped start with in, out and vbase at 0.8 V (the static bench's harness), and every device
* quantity is a mean over 400 to 500 s, when the well ladder and the stack's middle nodes have
* settled. The OTA is left out: its thick-oxide pair has no gate-current model in the kit.
.include $ROOT/spice/charge_amp.spice
.param t_ramp=20u

vdda vdda 0 dc 0 pwl(0 0 {t_ramp} {vdd})
vb vb0 0 dc 0 pwl(0 0 {t_ramp} 0.8)
rb vb0 vbase 1k
vin in0 0 dc 0 pwl(0 0 {t_ramp} 0.8)
rin in0 in 1k
vout out0 0 dc 0 pwl(0 0 {t_ramp} 0.8)
rout out0 out 1k

* 0.6 pC range, settle T open
vrange range 0 dc 0
vsettle settle 0 dc 0

xcore vdda 0 in out outb vbase range settle w1 w2 w3 w4 w5 w6 ca_core
xwells 0 vbase w1 w2 w3 w4 w5 w6 ca_core_wells

* bias and dc_buf, which drives the DC path's top from out
iref vdda iref dc 0 pwl(0 0 {t_ramp} 0.5u)
xbias vdda 0 iref vbn vcn vbp vcp ibc ibr bias_gen
rbc ibc 0 1meg
rbr ibr 0 1meg
xbuf vdda 0 out outb vbn dc_buf

* gear, as in the static bench
.options method=gear

* Each source's current into in comes from the device's own operating quantities: channel (ids),
* gate to drain (igd) and drain junction (ijd), all on the terminal that sits on in. The stack's
* conductance is its twelve channel conductances in series. Device names are the schematic's,
* so the bench runs with --schematic.
.control
save in out vbase
save @n.xcore.xmr6b.nsg13_hv_pmos[ids] @n.xcore.xmr6b.nsg13_hv_pmos[igd]
save @n.xcore.xmr6b.nsg13_hv_pmos[ijd]
save @n.xcore.xmst_in.nsg13_hv_pmos[ids] @n.xcore.xmst_in.nsg13_hv_pmos[igd]
save @n.xcore.xmst_in.nsg13_hv_pmos[ijd] @n.xcore.xmst_in.nsg13_hv_pmos[gds]
foreach device xmr1a xmr1b xmr2a xmr2b xmr3a xmr3b xmr4a xmr4b xmr5a xmr5b xmr6a xmr6b
  save @n.xcore.{$device}.nsg13_hv_pmos[gds]
end
tran 1u 500 0 2
option

let stack_ch = @n.xcore.xmr6b.nsg13_hv_pmos[ids]
let stack_gate = -@n.xcore.xmr6b.nsg13_hv_pmos[igd]
let stack_junction = -@n.xcore.xmr6b.nsg13_hv_pmos[ijd]
let tee_ch = @n.xcore.xmst_in.nsg13_hv_pmos[ids]
let tee_gate = -@n.xcore.xmst_in.nsg13_hv_pmos[igd]
let tee_junction = -@n.xcore.xmst_in.nsg13_hv_pmos[ijd]
let net_in = stack_gate + stack_junction + tee_ch + tee_gate + tee_junction

* means over the last 100 s, in fA and POhm; a failed measure keeps its old value, hence the
* guards, and a figure that cannot be measured is not printed
foreach name stack_ch stack_gate stack_junction tee_ch tee_gate tee_junction net_in
  let mean = 1e30
  meas tran mean avg {$name} from=400 to=500
  if mean < 1e29
    let mean_fa = 1e15 * mean
    echo "{$name}_fa = $&mean_fa"
  end
end
set ok = 1
let r_stack = 0
foreach device xmr1a xmr1b xmr2a xmr2b xmr3a xmr3b xmr4a xmr4b xmr5a xmr5b xmr6a xmr6b
  let mean = -1
  meas tran mean avg @n.xcore.{$device}.nsg13_hv_pmos[gds] from=400 to=500
  if mean <= 0
    set ok = 0
  end
  let r_stack = r_stack + 1 / mean
end
let mean = -1
meas tran mean avg @n.xcore.xmst_in.nsg13_hv_pmos[gds] from=400 to=500
if mean <= 0
  set ok = 0
end
if $ok = 1
  let g_ratio = mean * r_stack
  let r_pohm = 1e-15 * r_stack
  echo "stack_r_pohm = $&r_pohm"
  echo "tee_stack_g_ratio = $&g_ratio"
end
.endc
.end
