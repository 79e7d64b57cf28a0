level shifter block testbench
.include corner.inc
.include cells.inc
.option method=gear reltol=1e-4

* SUPPLIES
VDDA vdda 0 {vdd}
VLOAD vload 0 {vdd}
VDDD vddd 0 {vddd}
VREF_HALF half 0 {vdd/2}
VREF_HALF_D half_d 0 {vddd/2}

* STIMULUS
VIN in_src 0 pwl(0 0 100n 0 102n {vddd} 400n {vddd} 402n 0 700n 0)
RIN in_src in 1k

* SHIFTER
Xdut in out out_b vddd vdda 0 yerzo_level_shifter

* MARGIN
* Two more shifters, IN high and IN low, with NODE_SET held at VDDA/2 and NODE_RESET at VSS. The set
* pull-up is fully on in both and the set pull-down only in the first, so the first's current
* less the second's is the pull-down's. They have a VDDA of their own, since their output buffers
* draw current with NODE_SET at half VDDA.
VDDA_margin vdda_margin 0 {vdd}
Xmargin_on vddd margin_on_out margin_on_out_b vddd vdda_margin 0 yerzo_level_shifter
Xmargin_off 0 margin_off_out margin_off_out_b vddd vdda_margin 0 yerzo_level_shifter
Vset_on xmargin_on.node_set 0 {vdd/2}
Vreset_on xmargin_on.node_reset 0 0
Vset_off xmargin_off.node_set 0 {vdd/2}
Vreset_off xmargin_off.node_reset 0 0

* LOADS
* OUT drives an inverter and a NOR3 input in the switch block, OUT_B one inverter.
XCout out 0 cparasitic c=5f
XCout_b out_b 0 cparasitic c=5f
XMload1_n load1 out 0 0 sg13_hv_nmos w=1u l=0.6u
XMload1_p load1 out vload vload sg13_hv_pmos w=2u l=0.5u
XMload2_n load2 out 0 0 sg13_hv_nmos w=1u l=0.6u
XMload2_p load2 out vload vload sg13_hv_pmos w=6u l=0.5u
XMload3_n load3 out_b 0 0 sg13_hv_nmos w=1u l=0.6u
XMload3_p load3 out_b vload vload sg13_hv_pmos w=2u l=0.5u

.control
op
let i_pull_up = i(vset_off)
let i_pull_down = i(vset_off) - i(vset_on)
let margin = i_pull_down / i_pull_up
echo "margin = $&margin"

* The shifter's own nets go to stress.raw, which measure/stress.py headroom reads.
save v(in) v(out) v(out_b) i(VDDA) v(half) v(half_d) v(vdda) v(vddd)
save v(xdut.in_b) v(xdut.mid_set) v(xdut.mid_reset) v(xdut.node_set) v(xdut.node_reset)
tran 0.02n 700n
write stress.raw

* THRESHOLDS
let vh = v(half)[0]
let vhd = v(half_d)[0]
let vtop = 1.9 * vh
let vbot = 0.1 * vh

* DELAYS
let t_in_rise = -1
let t_out_rise = -1
let t_in_fall = -1
let t_out_fall = -1
meas tran t_in_rise when v(in)=$&vhd rise=1
meas tran t_out_rise when v(out)=$&vh rise=1
meas tran t_in_fall when v(in)=$&vhd fall=1
meas tran t_out_fall when v(out)=$&vh fall=1
let t_rise_ns = 1e9 * (t_out_rise - t_in_rise)
let t_fall_ns = 1e9 * (t_out_fall - t_in_fall)
if t_in_rise < 0 or t_out_rise < 0 or t_out_rise < t_in_rise
  let t_rise_ns = 1e3
end
if t_in_fall < 0 or t_out_fall < 0 or t_out_fall < t_in_fall
  let t_fall_ns = 1e3
end

* RAILS
let out_high = -1
let out_b_low = -1
let out_low = -1
let out_b_high = -1
let out_start = -1
meas tran out_high find v(out) at=390n
meas tran out_b_low find v(out_b) at=390n
meas tran out_low find v(out) at=690n
meas tran out_b_high find v(out_b) at=690n
meas tran out_start find v(out) at=90n
let flips = 0
if out_high > vtop and out_b_low > -0.5 and out_b_low < vbot and out_low > -0.5 and out_low < vbot and out_b_high > vtop and out_start > -0.5 and out_start < vbot
  let flips = 1
end

* STATIC CURRENT
let idd_high = 1
let idd_low = 1
meas tran idd_high avg i(VDDA) from=350n to=390n
meas tran idd_low avg i(VDDA) from=650n to=690n
let idd_high_na = -1e9 * idd_high
let idd_low_na = -1e9 * idd_low

echo "t_rise_ns = $&t_rise_ns"
echo "t_fall_ns = $&t_fall_ns"
echo "flips = $&flips"
echo "idd_high_na = $&idd_high_na"
echo "idd_low_na = $&idd_low_na"
.endc
.end
