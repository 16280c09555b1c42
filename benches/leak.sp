* Current into the amplifier input at rest, by source, at the operating point

.param dcop=1
.include $ROOT/benches/amp.inc

* stack and ladder start at vbase (ground here); without this fast_hot fell back to a transient
* operating point
.nodeset v(xamp.xcore.m1)=0 v(xamp.xcore.m2)=0 v(xamp.xcore.m3)=0 v(xamp.xcore.m4)=0
+ v(xamp.xcore.m5)=0 v(xamp.xcore.m6)=0 v(xamp.xcore.s1)=0 v(xamp.xcore.s2)=0 v(xamp.xcore.s3)=0
+ v(xamp.xcore.s4)=0 v(xamp.xcore.s5)=0 v(xamp.xcore.l1)=0 v(xamp.xcore.l2)=0 v(xamp.xcore.l3)=0
+ v(xamp.xcore.l4)=0 v(xamp.xcore.l5)=0 v(xamp.xcore.t)=0 v(xamp.w1)=0 v(xamp.w2)=0 v(xamp.w3)=0
+ v(xamp.w4)=0 v(xamp.w5)=0 v(xamp.w6)=0

* Each source's current into in comes from the device's own operating quantities: channel (ids),
* gate to drain (igd) and drain junction (ijd), all on the terminal that sits on in. The net is
* every source but the stack's channel, which carries it (their sum is zero at the operating
* point). The stack's conductance is its twelve channel conductances in series. Device names
* are the schematic's, so the bench runs with --schematic.
.control
op

let stack_ch = @n.xamp.xcore.xmr6b.nsg13_hv_pmos[ids]
let stack_gate = -@n.xamp.xcore.xmr6b.nsg13_hv_pmos[igd]
let stack_junction = -@n.xamp.xcore.xmr6b.nsg13_hv_pmos[ijd]
let tee_ch = @n.xamp.xcore.xmst_in.nsg13_hv_pmos[ids]
let tee_gate = -@n.xamp.xcore.xmst_in.nsg13_hv_pmos[igd]
let tee_junction = -@n.xamp.xcore.xmst_in.nsg13_hv_pmos[ijd]
let ota_gate = -(@n.xamp.xota.xminn.nsg13_hv_nmos[igs] + @n.xamp.xota.xminn.nsg13_hv_nmos[igd] + @n.xamp.xota.xminn.nsg13_hv_nmos[igb])
let total = stack_gate + stack_junction + tee_ch + tee_gate + tee_junction + ota_gate

let stack_ch_fa = 1e15 * stack_ch
let stack_gate_fa = 1e15 * stack_gate
let stack_junction_fa = 1e15 * stack_junction
let tee_ch_fa = 1e15 * tee_ch
let tee_gate_fa = 1e15 * tee_gate
let tee_junction_fa = 1e15 * tee_junction
let ota_gate_fa = 1e15 * ota_gate
let net_in_fa = 1e15 * total
let net_in_abs_fa = abs(net_in_fa)

let g_stack = 1 / (1/@n.xamp.xcore.xmr1a.nsg13_hv_pmos[gds] + 1/@n.xamp.xcore.xmr1b.nsg13_hv_pmos[gds] + 1/@n.xamp.xcore.xmr2a.nsg13_hv_pmos[gds] + 1/@n.xamp.xcore.xmr2b.nsg13_hv_pmos[gds] + 1/@n.xamp.xcore.xmr3a.nsg13_hv_pmos[gds] + 1/@n.xamp.xcore.xmr3b.nsg13_hv_pmos[gds] + 1/@n.xamp.xcore.xmr4a.nsg13_hv_pmos[gds] + 1/@n.xamp.xcore.xmr4b.nsg13_hv_pmos[gds] + 1/@n.xamp.xcore.xmr5a.nsg13_hv_pmos[gds] + 1/@n.xamp.xcore.xmr5b.nsg13_hv_pmos[gds] + 1/@n.xamp.xcore.xmr6a.nsg13_hv_pmos[gds] + 1/@n.xamp.xcore.xmr6b.nsg13_hv_pmos[gds])
let g_ratio = @n.xamp.xcore.xmst_in.nsg13_hv_pmos[gds] / g_stack
let rest_offset_mv = 1e3 * (v(out) - v(in))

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
