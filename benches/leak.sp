* Current into the amplifier input at rest, by source, from a transient after power-up

.include $ROOT/benches/amp.inc

.options method=gear reltol=1e-4

* Each source's current into in comes from the device's own operating quantities: channel (ids),
* gate to drain (igd) and drain junction (ijd), all on the terminal that sits on in. The stack's
* conductance is its twelve channel conductances in series.
.control
save in out
save @n.xamp.xcore.xmr6b.nsg13_lv_pmos[ids] @n.xamp.xcore.xmr6b.nsg13_lv_pmos[igd] @n.xamp.xcore.xmr6b.nsg13_lv_pmos[ijd]
save @n.xamp.xcore.xmst_in.nsg13_hv_pmos[ids] @n.xamp.xcore.xmst_in.nsg13_hv_pmos[igd] @n.xamp.xcore.xmst_in.nsg13_hv_pmos[ijd] @n.xamp.xcore.xmst_in.nsg13_hv_pmos[gds]
save @n.xamp.xota.xminn.nsg13_hv_nmos[igs] @n.xamp.xota.xminn.nsg13_hv_nmos[igd] @n.xamp.xota.xminn.nsg13_hv_nmos[igb]
save @n.xamp.xcore.xmr1a.nsg13_lv_pmos[gds] @n.xamp.xcore.xmr1b.nsg13_lv_pmos[gds] @n.xamp.xcore.xmr2a.nsg13_lv_pmos[gds] @n.xamp.xcore.xmr2b.nsg13_lv_pmos[gds] @n.xamp.xcore.xmr3a.nsg13_lv_pmos[gds] @n.xamp.xcore.xmr3b.nsg13_lv_pmos[gds] @n.xamp.xcore.xmr4a.nsg13_lv_pmos[gds] @n.xamp.xcore.xmr4b.nsg13_lv_pmos[gds] @n.xamp.xcore.xmr5a.nsg13_lv_pmos[gds] @n.xamp.xcore.xmr5b.nsg13_lv_pmos[gds] @n.xamp.xcore.xmr6a.nsg13_lv_pmos[gds] @n.xamp.xcore.xmr6b.nsg13_lv_pmos[gds]
tran 0.5u 400u 0 1u

let n = length(time) - 1
let stack_ch = @n.xamp.xcore.xmr6b.nsg13_lv_pmos[ids][n]
let stack_gate = -@n.xamp.xcore.xmr6b.nsg13_lv_pmos[igd][n]
let stack_junction = -@n.xamp.xcore.xmr6b.nsg13_lv_pmos[ijd][n]
let tee_ch = @n.xamp.xcore.xmst_in.nsg13_hv_pmos[ids][n]
let tee_gate = -@n.xamp.xcore.xmst_in.nsg13_hv_pmos[igd][n]
let tee_junction = -@n.xamp.xcore.xmst_in.nsg13_hv_pmos[ijd][n]
let ota_gate = -(@n.xamp.xota.xminn.nsg13_hv_nmos[igs][n] + @n.xamp.xota.xminn.nsg13_hv_nmos[igd][n] + @n.xamp.xota.xminn.nsg13_hv_nmos[igb][n])
let total = stack_ch + stack_gate + stack_junction + tee_ch + tee_gate + tee_junction + ota_gate

let stack_ch_fa = 1e15 * stack_ch
let stack_gate_fa = 1e15 * stack_gate
let stack_junction_fa = 1e15 * stack_junction
let tee_ch_fa = 1e15 * tee_ch
let tee_gate_fa = 1e15 * tee_gate
let tee_junction_fa = 1e15 * tee_junction
let ota_gate_fa = 1e15 * ota_gate
let net_in_fa = 1e15 * total
let net_in_abs_fa = abs(net_in_fa)

let g_stack = 1 / (1/@n.xamp.xcore.xmr1a.nsg13_lv_pmos[gds][n] + 1/@n.xamp.xcore.xmr1b.nsg13_lv_pmos[gds][n] + 1/@n.xamp.xcore.xmr2a.nsg13_lv_pmos[gds][n] + 1/@n.xamp.xcore.xmr2b.nsg13_lv_pmos[gds][n] + 1/@n.xamp.xcore.xmr3a.nsg13_lv_pmos[gds][n] + 1/@n.xamp.xcore.xmr3b.nsg13_lv_pmos[gds][n] + 1/@n.xamp.xcore.xmr4a.nsg13_lv_pmos[gds][n] + 1/@n.xamp.xcore.xmr4b.nsg13_lv_pmos[gds][n] + 1/@n.xamp.xcore.xmr5a.nsg13_lv_pmos[gds][n] + 1/@n.xamp.xcore.xmr5b.nsg13_lv_pmos[gds][n] + 1/@n.xamp.xcore.xmr6a.nsg13_lv_pmos[gds][n] + 1/@n.xamp.xcore.xmr6b.nsg13_lv_pmos[gds][n])
let g_ratio = @n.xamp.xcore.xmst_in.nsg13_hv_pmos[gds][n] / g_stack
let rest_offset_mv = 1e3 * (v(out)[n] - v(in)[n])

echo "stack_ch_fa = $&stack_ch_fa"
echo "stack_gate_fa = $&stack_gate_fa"
echo "stack_junction_fa = $&stack_junction_fa"
echo "tee_ch_fa = $&tee_ch_fa"
echo "tee_gate_fa = $&tee_gate_fa"
echo "tee_junction_fa = $&tee_junction_fa"
echo "ota_gate_fa = $&ota_gate_fa"
echo "net_in_fa = $&net_in_fa"
echo "net_in_abs_fa = $&net_in_abs_fa"
echo "tee_stack_g_ratio = $&g_ratio"
echo "out_minus_in_mv = $&rest_offset_mv"
.endc
.end
