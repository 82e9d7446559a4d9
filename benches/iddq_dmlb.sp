* Quiescent current of icc_fa_dmlb in static mode
* Written by benches/iddq.tcl; run make benches.

* Supply, clocks tied low for static mode
VDD VDD 0 {vdd}
VSS VSS 0 0
VKB KB 0 0
VKSB KSB 0 0

* Inputs, set by each point
VA A 0 0
VB B 0 0
VCI CI 0 0

Xdut A B CI S CO KB KSB VDD VSS icc_fa_dmlb

.control
set num_threads = 1
let vdd_now = @vdd[dc]
let worst = -1
let worst_index = -1

* A B CI = 000
alter VA dc = 0
alter VB dc = 0
alter VCI dc = 0
op
let draw = -(i(VDD))
if draw gt worst
  let worst = draw
  let worst_index = 0
end
let state_na = draw * 1e9
echo "state_000_na = $&state_na"

* A B CI = 001
alter VA dc = 0
alter VB dc = 0
alter VCI dc = $&vdd_now
op
let draw = -(i(VDD) + i(VCI))
if draw gt worst
  let worst = draw
  let worst_index = 1
end
let state_na = draw * 1e9
echo "state_001_na = $&state_na"

* A B CI = 010
alter VA dc = 0
alter VB dc = $&vdd_now
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VB))
if draw gt worst
  let worst = draw
  let worst_index = 2
end
let state_na = draw * 1e9
echo "state_010_na = $&state_na"

* A B CI = 011
alter VA dc = 0
alter VB dc = $&vdd_now
alter VCI dc = $&vdd_now
op
let draw = -(i(VDD) + i(VB) + i(VCI))
if draw gt worst
  let worst = draw
  let worst_index = 3
end
let state_na = draw * 1e9
echo "state_011_na = $&state_na"

* A B CI = 100
alter VA dc = $&vdd_now
alter VB dc = 0
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VA))
if draw gt worst
  let worst = draw
  let worst_index = 4
end
let state_na = draw * 1e9
echo "state_100_na = $&state_na"

* A B CI = 101
alter VA dc = $&vdd_now
alter VB dc = 0
alter VCI dc = $&vdd_now
op
let draw = -(i(VDD) + i(VA) + i(VCI))
if draw gt worst
  let worst = draw
  let worst_index = 5
end
let state_na = draw * 1e9
echo "state_101_na = $&state_na"

* A B CI = 110
alter VA dc = $&vdd_now
alter VB dc = $&vdd_now
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VA) + i(VB))
if draw gt worst
  let worst = draw
  let worst_index = 6
end
let state_na = draw * 1e9
echo "state_110_na = $&state_na"

* A B CI = 111
alter VA dc = $&vdd_now
alter VB dc = $&vdd_now
alter VCI dc = $&vdd_now
op
let draw = -(i(VDD) + i(VA) + i(VB) + i(VCI))
if draw gt worst
  let worst = draw
  let worst_index = 7
end
let state_na = draw * 1e9
echo "state_111_na = $&state_na"

let max_na = worst * 1e9
echo "max_na = $&max_na"
echo "worst_state = $&worst_index"
.endc
.end
