* Whole-channel harness: Akepyr with its conversion logic in d_cosim and the bench levels.
* The deck supplies vdda, vddd, range_src, zero_src, slow_src, rstn_src and the detector current into in.
.include $ROOT/spice/charge_amp.spice
.include $ROOT/spice/akepyr.spice

.param tclk=3.125u frame=1m

* The decks integrate with trap. With gear at reltol 1e-4 the time step collapsed on the stack's
* POhm nodes whenever the amplifier sat still, and a slow_cold conversion took six times as long.

* A charge step of q coulomb into node as a 10 us pulse with 1 us edges at time at, taken back
* by the opposite pulse after time back, once the sample has been taken
.subckt charge_step node at=0 q=0 back=200u
istep 0 node pwl(0 0 {at} 0 {at+1u} {q/10u} {at+10u} {q/10u} {at+11u} 0
+ {at+back} 0 {at+back+1u} {-q/10u} {at+back+10u} {-q/10u} {at+back+11u} 0)
.ends charge_step

* bench levels, ramped with the supply so that the operating point at t = 0 is all zero
vvbase vbase_src 0 pwl(0 0 20u 0.8)
rvbase vbase_src vbase 1k
vvrst vrst_src 0 pwl(0 0 20u 0.25)
rvrst vrst_src vrst 1k
iiref vdda iref pwl(0 0 20u 0.5u)
rrange range_src range 1k
rzero zero_src zero 1k
rslow slow_src slow 1k
rrstn rstn_src rstn 1k
cdet in 0 20p

xchip vdda 0 in vbase vrst iref range ramp_rst ramp_slow az sel settle comp vout akepyr

* The logic's flops are all 0 at the operating point (no reset edge has happened yet), so az is
* low and the comparator inputs float; 1e16 Ohm from every node lets the operating point solve
* and leaks 0.08 fA at 0.8 V.
.options rshunt=1e16

* logic inputs: input buffers switching at 30 and 70 % of vddd, 200 ps after the edge
abr_in [comp range zero slow rstn] [d_comp d_range d_zero d_slow d_rstn] bridge_in
.model bridge_in adc_bridge in_low={0.3*vddd} in_high={0.7*vddd} rise_delay=200p fall_delay=200p
cw_comp comp 0 5f

* 320 kHz clock straight into the logic
* The clock drives no analog node, and as a 2 ns analog pulse through 1 kOhm its edges were
* breakpoints after which ngspice restarts the time step at 0.16 ns, 36 time points a clock period
* and about 85 % of a conversion's CPU time. An event source gives the logic edges 0.35 ns before
* each multiple of the period (init_phase), within 2 ns of where the analog pulse and its input
* buffer put them, and the codes were the same at every corner (doc/tolerances.md). The clock
* must start low: started high, the bridges from the logic stayed at 0 V through the first frame
* of a deck's second run, after its reset.
vclk_freq clk_control 0 dc 1
aclk clk_control d_clk clock
.model clock d_osc cntl_array=[0 2] freq_array=[320k 320k] duty_cycle=0.5 init_phase=180.04
+ rise_delay=1n fall_delay=1n

* the logic; vlnggen takes vector bits in the order listed, most significant first
actrl [d_slow d_zero d_comp d_range d_rstn d_clk]
+ [d_valid d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0
+ d_ramp_slow d_settle d_sel d_az d_ramp_rst]
+ ctrl
.model ctrl d_cosim simulation="$ROOT/build/cosim/akepyr_ctrl.so"

* logic outputs: 2 ns edges, 1 kOhm drivers into the analog controls
abr_out [d_ramp_rst d_az d_sel d_settle d_ramp_slow]
+ [ramp_rst_drv az_drv sel_drv settle_drv ramp_slow_drv] bridge_out
abr_code [d_valid d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+ [valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vddd} t_rise=2n t_fall=2n
rramp_rst ramp_rst_drv ramp_rst 1k
raz az_drv az 1k
rsel sel_drv sel 1k
rsettle settle_drv settle 1k
rramp_slow ramp_slow_drv ramp_slow 1k
