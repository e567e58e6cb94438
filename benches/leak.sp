midcol pixel dark current and node capacitance

* One pixel in integration, with its reset and select off. The column is held
* at VDDA, so the follower is off and adds only its overlap and depletion load.
* In the array the column sits below the node and the follower's channel adds
* its gate, so this is the smallest node capacitance and the shortest limit.
vdda vdda 0 {vdd}
rrst vdda rst_b 50
rsel vdda sel_b 50
rcol vdda col 50
xpixel pd rst_b sel_b col vdda 0 midcol_pixel

* Hold the node halfway through the 0.2 V dark budget. The reset device's
* off current there opposes the photodiode's leakage, and counts.
.param budget_v=0.2
vforce force 0 dc {vdd-budget_v/2} ac 1
rforce force pd 1k

.control
set num_threads=1

* Keep gmin out of the leakage, because the default 1e-12 adds about 3 pA
option gmin=1e-18
op
let dark_a = -i(vforce)
let budget_v = 2*(v(vdda) - v(force))
ac lin 1 1meg 1meg

* Take the capacitance from the AC current, carrying the DC figures over
let dark_a = op1.dark_a
let budget_v = op1.budget_v
let node_c = imag(-i(vforce))/(2*pi*1e6)
let dark_fa = dark_a*1e15
let node_ff = node_c*1e15

* Limit the integration so that the dark drop stays inside the budget, and
* never beyond a whole frame, which is the longest time without the shutter
let line_s = 6e-6
let frame_lines = 512
let max_lines = frame_lines
if dark_a > 0
  let max_lines = floor(budget_v*node_c/dark_a/line_s)
end
if max_lines > frame_lines
  let max_lines = frame_lines
end
echo "dark_fa = $&dark_fa"
echo "node_ff = $&node_ff"
echo "max_lines = $&max_lines"
.endc
.end
