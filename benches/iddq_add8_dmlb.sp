* Quiescent current of icc_add8_dmlb in static mode
* Written by benches/iddq.tcl from tests/cases/iddq_vectors.txt; run make benches.

* Supply, clocks tied low for static mode
VDD VDD 0 {vdd}
VSS VSS 0 0
VKB KB 0 0
VKSB KSB 0 0

* Inputs, set by each point
VA0 A0 0 0
VB0 B0 0 0
VA1 A1 0 0
VB1 B1 0 0
VA2 A2 0 0
VB2 B2 0 0
VA3 A3 0 0
VB3 B3 0 0
VA4 A4 0 0
VB4 B4 0 0
VA5 A5 0 0
VB5 B5 0 0
VA6 A6 0 0
VB6 B6 0 0
VA7 A7 0 0
VB7 B7 0 0
VCI CI 0 0

Xdut A0 A1 A2 A3 A4 A5 A6 A7 B0 B1 B2 B3 B4 B5 B6 B7 CI S0 S1 S2 S3 S4 S5 S6 S7 CO KB KSB VDD VSS icc_add8_dmlb

.control
set num_threads = 1
let vdd_now = @vdd[dc]
let worst = -1
let worst_index = -1

* vector 0: A b0 B 62 CI 0
alter VA0 dc = 0
alter VB0 dc = 0
alter VA1 dc = 0
alter VB1 dc = $&vdd_now
alter VA2 dc = 0
alter VB2 dc = 0
alter VA3 dc = 0
alter VB3 dc = 0
alter VA4 dc = $&vdd_now
alter VB4 dc = 0
alter VA5 dc = $&vdd_now
alter VB5 dc = $&vdd_now
alter VA6 dc = 0
alter VB6 dc = $&vdd_now
alter VA7 dc = $&vdd_now
alter VB7 dc = 0
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VB1) + i(VA4) + i(VA5) + i(VB5) + i(VB6) + i(VA7))
if draw gt worst
  let worst = draw
  let worst_index = 0
end

* vector 1: A e7 B 62 CI 0
alter VA0 dc = $&vdd_now
alter VB0 dc = 0
alter VA1 dc = $&vdd_now
alter VB1 dc = $&vdd_now
alter VA2 dc = $&vdd_now
alter VB2 dc = 0
alter VA3 dc = 0
alter VB3 dc = 0
alter VA4 dc = 0
alter VB4 dc = 0
alter VA5 dc = $&vdd_now
alter VB5 dc = $&vdd_now
alter VA6 dc = $&vdd_now
alter VB6 dc = $&vdd_now
alter VA7 dc = $&vdd_now
alter VB7 dc = 0
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VA0) + i(VA1) + i(VB1) + i(VA2) + i(VA5) + i(VB5) + i(VA6) + i(VB6) + i(VA7))
if draw gt worst
  let worst = draw
  let worst_index = 1
end

* vector 2: A ab B d1 CI 0
alter VA0 dc = $&vdd_now
alter VB0 dc = $&vdd_now
alter VA1 dc = $&vdd_now
alter VB1 dc = 0
alter VA2 dc = 0
alter VB2 dc = 0
alter VA3 dc = $&vdd_now
alter VB3 dc = 0
alter VA4 dc = 0
alter VB4 dc = $&vdd_now
alter VA5 dc = $&vdd_now
alter VB5 dc = 0
alter VA6 dc = 0
alter VB6 dc = $&vdd_now
alter VA7 dc = $&vdd_now
alter VB7 dc = $&vdd_now
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VA0) + i(VB0) + i(VA1) + i(VA3) + i(VB4) + i(VA5) + i(VB6) + i(VA7) + i(VB7))
if draw gt worst
  let worst = draw
  let worst_index = 2
end

* vector 3: A e1 B f9 CI 1
alter VA0 dc = $&vdd_now
alter VB0 dc = $&vdd_now
alter VA1 dc = 0
alter VB1 dc = 0
alter VA2 dc = 0
alter VB2 dc = 0
alter VA3 dc = 0
alter VB3 dc = $&vdd_now
alter VA4 dc = 0
alter VB4 dc = $&vdd_now
alter VA5 dc = $&vdd_now
alter VB5 dc = $&vdd_now
alter VA6 dc = $&vdd_now
alter VB6 dc = $&vdd_now
alter VA7 dc = $&vdd_now
alter VB7 dc = $&vdd_now
alter VCI dc = $&vdd_now
op
let draw = -(i(VDD) + i(VA0) + i(VB0) + i(VB3) + i(VB4) + i(VA5) + i(VB5) + i(VA6) + i(VB6) + i(VA7) + i(VB7) + i(VCI))
if draw gt worst
  let worst = draw
  let worst_index = 3
end

* vector 4: A 70 B 86 CI 0
alter VA0 dc = 0
alter VB0 dc = 0
alter VA1 dc = 0
alter VB1 dc = $&vdd_now
alter VA2 dc = 0
alter VB2 dc = $&vdd_now
alter VA3 dc = 0
alter VB3 dc = 0
alter VA4 dc = $&vdd_now
alter VB4 dc = 0
alter VA5 dc = $&vdd_now
alter VB5 dc = 0
alter VA6 dc = $&vdd_now
alter VB6 dc = 0
alter VA7 dc = 0
alter VB7 dc = $&vdd_now
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VB1) + i(VB2) + i(VA4) + i(VA5) + i(VA6) + i(VB7))
if draw gt worst
  let worst = draw
  let worst_index = 4
end

* vector 5: A b9 B 1b CI 1
alter VA0 dc = $&vdd_now
alter VB0 dc = $&vdd_now
alter VA1 dc = 0
alter VB1 dc = $&vdd_now
alter VA2 dc = 0
alter VB2 dc = 0
alter VA3 dc = $&vdd_now
alter VB3 dc = $&vdd_now
alter VA4 dc = $&vdd_now
alter VB4 dc = $&vdd_now
alter VA5 dc = $&vdd_now
alter VB5 dc = 0
alter VA6 dc = 0
alter VB6 dc = 0
alter VA7 dc = $&vdd_now
alter VB7 dc = 0
alter VCI dc = $&vdd_now
op
let draw = -(i(VDD) + i(VA0) + i(VB0) + i(VB1) + i(VA3) + i(VB3) + i(VA4) + i(VB4) + i(VA5) + i(VA7) + i(VCI))
if draw gt worst
  let worst = draw
  let worst_index = 5
end

* vector 6: A 0e B da CI 1
alter VA0 dc = 0
alter VB0 dc = 0
alter VA1 dc = $&vdd_now
alter VB1 dc = $&vdd_now
alter VA2 dc = $&vdd_now
alter VB2 dc = 0
alter VA3 dc = $&vdd_now
alter VB3 dc = $&vdd_now
alter VA4 dc = 0
alter VB4 dc = $&vdd_now
alter VA5 dc = 0
alter VB5 dc = 0
alter VA6 dc = 0
alter VB6 dc = $&vdd_now
alter VA7 dc = 0
alter VB7 dc = $&vdd_now
alter VCI dc = $&vdd_now
op
let draw = -(i(VDD) + i(VA1) + i(VB1) + i(VA2) + i(VA3) + i(VB3) + i(VB4) + i(VB6) + i(VB7) + i(VCI))
if draw gt worst
  let worst = draw
  let worst_index = 6
end

* vector 7: A 7f B eb CI 1
alter VA0 dc = $&vdd_now
alter VB0 dc = $&vdd_now
alter VA1 dc = $&vdd_now
alter VB1 dc = $&vdd_now
alter VA2 dc = $&vdd_now
alter VB2 dc = 0
alter VA3 dc = $&vdd_now
alter VB3 dc = $&vdd_now
alter VA4 dc = $&vdd_now
alter VB4 dc = 0
alter VA5 dc = $&vdd_now
alter VB5 dc = $&vdd_now
alter VA6 dc = $&vdd_now
alter VB6 dc = $&vdd_now
alter VA7 dc = 0
alter VB7 dc = $&vdd_now
alter VCI dc = $&vdd_now
op
let draw = -(i(VDD) + i(VA0) + i(VB0) + i(VA1) + i(VB1) + i(VA2) + i(VA3) + i(VB3) + i(VA4) + i(VA5) + i(VB5) + i(VA6) + i(VB6) + i(VB7) + i(VCI))
if draw gt worst
  let worst = draw
  let worst_index = 7
end

* vector 8: A 46 B 20 CI 1
alter VA0 dc = 0
alter VB0 dc = 0
alter VA1 dc = $&vdd_now
alter VB1 dc = 0
alter VA2 dc = $&vdd_now
alter VB2 dc = 0
alter VA3 dc = 0
alter VB3 dc = 0
alter VA4 dc = 0
alter VB4 dc = 0
alter VA5 dc = 0
alter VB5 dc = $&vdd_now
alter VA6 dc = $&vdd_now
alter VB6 dc = 0
alter VA7 dc = 0
alter VB7 dc = 0
alter VCI dc = $&vdd_now
op
let draw = -(i(VDD) + i(VA1) + i(VA2) + i(VB5) + i(VA6) + i(VCI))
if draw gt worst
  let worst = draw
  let worst_index = 8
end

* vector 9: A de B 6f CI 0
alter VA0 dc = 0
alter VB0 dc = $&vdd_now
alter VA1 dc = $&vdd_now
alter VB1 dc = $&vdd_now
alter VA2 dc = $&vdd_now
alter VB2 dc = $&vdd_now
alter VA3 dc = $&vdd_now
alter VB3 dc = $&vdd_now
alter VA4 dc = $&vdd_now
alter VB4 dc = 0
alter VA5 dc = 0
alter VB5 dc = $&vdd_now
alter VA6 dc = $&vdd_now
alter VB6 dc = $&vdd_now
alter VA7 dc = $&vdd_now
alter VB7 dc = 0
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VB0) + i(VA1) + i(VB1) + i(VA2) + i(VB2) + i(VA3) + i(VB3) + i(VA4) + i(VB5) + i(VA6) + i(VB6) + i(VA7))
if draw gt worst
  let worst = draw
  let worst_index = 9
end

* vector 10: A 96 B e1 CI 0
alter VA0 dc = 0
alter VB0 dc = $&vdd_now
alter VA1 dc = $&vdd_now
alter VB1 dc = 0
alter VA2 dc = $&vdd_now
alter VB2 dc = 0
alter VA3 dc = 0
alter VB3 dc = 0
alter VA4 dc = $&vdd_now
alter VB4 dc = 0
alter VA5 dc = 0
alter VB5 dc = $&vdd_now
alter VA6 dc = 0
alter VB6 dc = $&vdd_now
alter VA7 dc = $&vdd_now
alter VB7 dc = $&vdd_now
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VB0) + i(VA1) + i(VA2) + i(VA4) + i(VB5) + i(VB6) + i(VA7) + i(VB7))
if draw gt worst
  let worst = draw
  let worst_index = 10
end

* vector 11: A 5e B ff CI 0
alter VA0 dc = 0
alter VB0 dc = $&vdd_now
alter VA1 dc = $&vdd_now
alter VB1 dc = $&vdd_now
alter VA2 dc = $&vdd_now
alter VB2 dc = $&vdd_now
alter VA3 dc = $&vdd_now
alter VB3 dc = $&vdd_now
alter VA4 dc = $&vdd_now
alter VB4 dc = $&vdd_now
alter VA5 dc = 0
alter VB5 dc = $&vdd_now
alter VA6 dc = $&vdd_now
alter VB6 dc = $&vdd_now
alter VA7 dc = 0
alter VB7 dc = $&vdd_now
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VB0) + i(VA1) + i(VB1) + i(VA2) + i(VB2) + i(VA3) + i(VB3) + i(VA4) + i(VB4) + i(VB5) + i(VA6) + i(VB6) + i(VB7))
if draw gt worst
  let worst = draw
  let worst_index = 11
end

* vector 12: A fd B 61 CI 0
alter VA0 dc = $&vdd_now
alter VB0 dc = $&vdd_now
alter VA1 dc = 0
alter VB1 dc = 0
alter VA2 dc = $&vdd_now
alter VB2 dc = 0
alter VA3 dc = $&vdd_now
alter VB3 dc = 0
alter VA4 dc = $&vdd_now
alter VB4 dc = 0
alter VA5 dc = $&vdd_now
alter VB5 dc = $&vdd_now
alter VA6 dc = $&vdd_now
alter VB6 dc = $&vdd_now
alter VA7 dc = $&vdd_now
alter VB7 dc = 0
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VA0) + i(VB0) + i(VA2) + i(VA3) + i(VA4) + i(VA5) + i(VB5) + i(VA6) + i(VB6) + i(VA7))
if draw gt worst
  let worst = draw
  let worst_index = 12
end

* vector 13: A a9 B 5e CI 1
alter VA0 dc = $&vdd_now
alter VB0 dc = 0
alter VA1 dc = 0
alter VB1 dc = $&vdd_now
alter VA2 dc = 0
alter VB2 dc = $&vdd_now
alter VA3 dc = $&vdd_now
alter VB3 dc = $&vdd_now
alter VA4 dc = 0
alter VB4 dc = $&vdd_now
alter VA5 dc = $&vdd_now
alter VB5 dc = 0
alter VA6 dc = 0
alter VB6 dc = $&vdd_now
alter VA7 dc = $&vdd_now
alter VB7 dc = 0
alter VCI dc = $&vdd_now
op
let draw = -(i(VDD) + i(VA0) + i(VB1) + i(VB2) + i(VA3) + i(VB3) + i(VB4) + i(VA5) + i(VB6) + i(VA7) + i(VCI))
if draw gt worst
  let worst = draw
  let worst_index = 13
end

* vector 14: A 8b B e2 CI 0
alter VA0 dc = $&vdd_now
alter VB0 dc = 0
alter VA1 dc = $&vdd_now
alter VB1 dc = $&vdd_now
alter VA2 dc = 0
alter VB2 dc = 0
alter VA3 dc = $&vdd_now
alter VB3 dc = 0
alter VA4 dc = 0
alter VB4 dc = 0
alter VA5 dc = 0
alter VB5 dc = $&vdd_now
alter VA6 dc = 0
alter VB6 dc = $&vdd_now
alter VA7 dc = $&vdd_now
alter VB7 dc = $&vdd_now
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VA0) + i(VA1) + i(VB1) + i(VA3) + i(VB5) + i(VB6) + i(VA7) + i(VB7))
if draw gt worst
  let worst = draw
  let worst_index = 14
end

* vector 15: A 8e B 08 CI 1
alter VA0 dc = 0
alter VB0 dc = 0
alter VA1 dc = $&vdd_now
alter VB1 dc = 0
alter VA2 dc = $&vdd_now
alter VB2 dc = 0
alter VA3 dc = $&vdd_now
alter VB3 dc = $&vdd_now
alter VA4 dc = 0
alter VB4 dc = 0
alter VA5 dc = 0
alter VB5 dc = 0
alter VA6 dc = 0
alter VB6 dc = 0
alter VA7 dc = $&vdd_now
alter VB7 dc = 0
alter VCI dc = $&vdd_now
op
let draw = -(i(VDD) + i(VA1) + i(VA2) + i(VA3) + i(VB3) + i(VA7) + i(VCI))
if draw gt worst
  let worst = draw
  let worst_index = 15
end

* vector 16: A 7e B ce CI 0
alter VA0 dc = 0
alter VB0 dc = 0
alter VA1 dc = $&vdd_now
alter VB1 dc = $&vdd_now
alter VA2 dc = $&vdd_now
alter VB2 dc = $&vdd_now
alter VA3 dc = $&vdd_now
alter VB3 dc = $&vdd_now
alter VA4 dc = $&vdd_now
alter VB4 dc = 0
alter VA5 dc = $&vdd_now
alter VB5 dc = 0
alter VA6 dc = $&vdd_now
alter VB6 dc = $&vdd_now
alter VA7 dc = 0
alter VB7 dc = $&vdd_now
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VA1) + i(VB1) + i(VA2) + i(VB2) + i(VA3) + i(VB3) + i(VA4) + i(VA5) + i(VA6) + i(VB6) + i(VB7))
if draw gt worst
  let worst = draw
  let worst_index = 16
end

* vector 17: A 0f B 03 CI 0
alter VA0 dc = $&vdd_now
alter VB0 dc = $&vdd_now
alter VA1 dc = $&vdd_now
alter VB1 dc = $&vdd_now
alter VA2 dc = $&vdd_now
alter VB2 dc = 0
alter VA3 dc = $&vdd_now
alter VB3 dc = 0
alter VA4 dc = 0
alter VB4 dc = 0
alter VA5 dc = 0
alter VB5 dc = 0
alter VA6 dc = 0
alter VB6 dc = 0
alter VA7 dc = 0
alter VB7 dc = 0
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VA0) + i(VB0) + i(VA1) + i(VB1) + i(VA2) + i(VA3))
if draw gt worst
  let worst = draw
  let worst_index = 17
end

* vector 18: A 74 B a4 CI 1
alter VA0 dc = 0
alter VB0 dc = 0
alter VA1 dc = 0
alter VB1 dc = 0
alter VA2 dc = $&vdd_now
alter VB2 dc = $&vdd_now
alter VA3 dc = 0
alter VB3 dc = 0
alter VA4 dc = $&vdd_now
alter VB4 dc = 0
alter VA5 dc = $&vdd_now
alter VB5 dc = $&vdd_now
alter VA6 dc = $&vdd_now
alter VB6 dc = 0
alter VA7 dc = 0
alter VB7 dc = $&vdd_now
alter VCI dc = $&vdd_now
op
let draw = -(i(VDD) + i(VA2) + i(VB2) + i(VA4) + i(VA5) + i(VB5) + i(VA6) + i(VB7) + i(VCI))
if draw gt worst
  let worst = draw
  let worst_index = 18
end

* vector 19: A c7 B 34 CI 1
alter VA0 dc = $&vdd_now
alter VB0 dc = 0
alter VA1 dc = $&vdd_now
alter VB1 dc = 0
alter VA2 dc = $&vdd_now
alter VB2 dc = $&vdd_now
alter VA3 dc = 0
alter VB3 dc = 0
alter VA4 dc = 0
alter VB4 dc = $&vdd_now
alter VA5 dc = 0
alter VB5 dc = $&vdd_now
alter VA6 dc = $&vdd_now
alter VB6 dc = 0
alter VA7 dc = $&vdd_now
alter VB7 dc = 0
alter VCI dc = $&vdd_now
op
let draw = -(i(VDD) + i(VA0) + i(VA1) + i(VA2) + i(VB2) + i(VB4) + i(VB5) + i(VA6) + i(VA7) + i(VCI))
if draw gt worst
  let worst = draw
  let worst_index = 19
end

* vector 20: A 02 B 5f CI 0
alter VA0 dc = 0
alter VB0 dc = $&vdd_now
alter VA1 dc = $&vdd_now
alter VB1 dc = $&vdd_now
alter VA2 dc = 0
alter VB2 dc = $&vdd_now
alter VA3 dc = 0
alter VB3 dc = $&vdd_now
alter VA4 dc = 0
alter VB4 dc = $&vdd_now
alter VA5 dc = 0
alter VB5 dc = 0
alter VA6 dc = 0
alter VB6 dc = $&vdd_now
alter VA7 dc = 0
alter VB7 dc = 0
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VB0) + i(VA1) + i(VB1) + i(VB2) + i(VB3) + i(VB4) + i(VB6))
if draw gt worst
  let worst = draw
  let worst_index = 20
end

* vector 21: A 66 B 04 CI 1
alter VA0 dc = 0
alter VB0 dc = 0
alter VA1 dc = $&vdd_now
alter VB1 dc = 0
alter VA2 dc = $&vdd_now
alter VB2 dc = $&vdd_now
alter VA3 dc = 0
alter VB3 dc = 0
alter VA4 dc = 0
alter VB4 dc = 0
alter VA5 dc = $&vdd_now
alter VB5 dc = 0
alter VA6 dc = $&vdd_now
alter VB6 dc = 0
alter VA7 dc = 0
alter VB7 dc = 0
alter VCI dc = $&vdd_now
op
let draw = -(i(VDD) + i(VA1) + i(VA2) + i(VB2) + i(VA5) + i(VA6) + i(VCI))
if draw gt worst
  let worst = draw
  let worst_index = 21
end

* vector 22: A a8 B b9 CI 1
alter VA0 dc = 0
alter VB0 dc = $&vdd_now
alter VA1 dc = 0
alter VB1 dc = 0
alter VA2 dc = 0
alter VB2 dc = 0
alter VA3 dc = $&vdd_now
alter VB3 dc = $&vdd_now
alter VA4 dc = 0
alter VB4 dc = $&vdd_now
alter VA5 dc = $&vdd_now
alter VB5 dc = $&vdd_now
alter VA6 dc = 0
alter VB6 dc = 0
alter VA7 dc = $&vdd_now
alter VB7 dc = $&vdd_now
alter VCI dc = $&vdd_now
op
let draw = -(i(VDD) + i(VB0) + i(VA3) + i(VB3) + i(VB4) + i(VA5) + i(VB5) + i(VA7) + i(VB7) + i(VCI))
if draw gt worst
  let worst = draw
  let worst_index = 22
end

* vector 23: A 0f B dc CI 0
alter VA0 dc = $&vdd_now
alter VB0 dc = 0
alter VA1 dc = $&vdd_now
alter VB1 dc = 0
alter VA2 dc = $&vdd_now
alter VB2 dc = $&vdd_now
alter VA3 dc = $&vdd_now
alter VB3 dc = $&vdd_now
alter VA4 dc = 0
alter VB4 dc = $&vdd_now
alter VA5 dc = 0
alter VB5 dc = 0
alter VA6 dc = 0
alter VB6 dc = $&vdd_now
alter VA7 dc = 0
alter VB7 dc = $&vdd_now
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VA0) + i(VA1) + i(VA2) + i(VB2) + i(VA3) + i(VB3) + i(VB4) + i(VB6) + i(VB7))
if draw gt worst
  let worst = draw
  let worst_index = 23
end

* vector 24: A 03 B 66 CI 0
alter VA0 dc = $&vdd_now
alter VB0 dc = 0
alter VA1 dc = $&vdd_now
alter VB1 dc = $&vdd_now
alter VA2 dc = 0
alter VB2 dc = $&vdd_now
alter VA3 dc = 0
alter VB3 dc = 0
alter VA4 dc = 0
alter VB4 dc = 0
alter VA5 dc = 0
alter VB5 dc = $&vdd_now
alter VA6 dc = 0
alter VB6 dc = $&vdd_now
alter VA7 dc = 0
alter VB7 dc = 0
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VA0) + i(VA1) + i(VB1) + i(VB2) + i(VB5) + i(VB6))
if draw gt worst
  let worst = draw
  let worst_index = 24
end

* vector 25: A ea B c4 CI 0
alter VA0 dc = 0
alter VB0 dc = 0
alter VA1 dc = $&vdd_now
alter VB1 dc = 0
alter VA2 dc = 0
alter VB2 dc = $&vdd_now
alter VA3 dc = $&vdd_now
alter VB3 dc = 0
alter VA4 dc = 0
alter VB4 dc = 0
alter VA5 dc = $&vdd_now
alter VB5 dc = 0
alter VA6 dc = $&vdd_now
alter VB6 dc = $&vdd_now
alter VA7 dc = $&vdd_now
alter VB7 dc = $&vdd_now
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VA1) + i(VB2) + i(VA3) + i(VA5) + i(VA6) + i(VB6) + i(VA7) + i(VB7))
if draw gt worst
  let worst = draw
  let worst_index = 25
end

* vector 26: A a4 B 49 CI 0
alter VA0 dc = 0
alter VB0 dc = $&vdd_now
alter VA1 dc = 0
alter VB1 dc = 0
alter VA2 dc = $&vdd_now
alter VB2 dc = 0
alter VA3 dc = 0
alter VB3 dc = $&vdd_now
alter VA4 dc = 0
alter VB4 dc = 0
alter VA5 dc = $&vdd_now
alter VB5 dc = 0
alter VA6 dc = 0
alter VB6 dc = $&vdd_now
alter VA7 dc = $&vdd_now
alter VB7 dc = 0
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VB0) + i(VA2) + i(VB3) + i(VA5) + i(VB6) + i(VA7))
if draw gt worst
  let worst = draw
  let worst_index = 26
end

* vector 27: A 1b B 1e CI 1
alter VA0 dc = $&vdd_now
alter VB0 dc = 0
alter VA1 dc = $&vdd_now
alter VB1 dc = $&vdd_now
alter VA2 dc = 0
alter VB2 dc = $&vdd_now
alter VA3 dc = $&vdd_now
alter VB3 dc = $&vdd_now
alter VA4 dc = $&vdd_now
alter VB4 dc = $&vdd_now
alter VA5 dc = 0
alter VB5 dc = 0
alter VA6 dc = 0
alter VB6 dc = 0
alter VA7 dc = 0
alter VB7 dc = 0
alter VCI dc = $&vdd_now
op
let draw = -(i(VDD) + i(VA0) + i(VA1) + i(VB1) + i(VB2) + i(VA3) + i(VB3) + i(VA4) + i(VB4) + i(VCI))
if draw gt worst
  let worst = draw
  let worst_index = 27
end

* vector 28: A f6 B 31 CI 1
alter VA0 dc = 0
alter VB0 dc = $&vdd_now
alter VA1 dc = $&vdd_now
alter VB1 dc = 0
alter VA2 dc = $&vdd_now
alter VB2 dc = 0
alter VA3 dc = 0
alter VB3 dc = 0
alter VA4 dc = $&vdd_now
alter VB4 dc = $&vdd_now
alter VA5 dc = $&vdd_now
alter VB5 dc = $&vdd_now
alter VA6 dc = $&vdd_now
alter VB6 dc = 0
alter VA7 dc = $&vdd_now
alter VB7 dc = 0
alter VCI dc = $&vdd_now
op
let draw = -(i(VDD) + i(VB0) + i(VA1) + i(VA2) + i(VA4) + i(VB4) + i(VA5) + i(VB5) + i(VA6) + i(VA7) + i(VCI))
if draw gt worst
  let worst = draw
  let worst_index = 28
end

* vector 29: A 03 B 5d CI 1
alter VA0 dc = $&vdd_now
alter VB0 dc = $&vdd_now
alter VA1 dc = $&vdd_now
alter VB1 dc = 0
alter VA2 dc = 0
alter VB2 dc = $&vdd_now
alter VA3 dc = 0
alter VB3 dc = $&vdd_now
alter VA4 dc = 0
alter VB4 dc = $&vdd_now
alter VA5 dc = 0
alter VB5 dc = 0
alter VA6 dc = 0
alter VB6 dc = $&vdd_now
alter VA7 dc = 0
alter VB7 dc = 0
alter VCI dc = $&vdd_now
op
let draw = -(i(VDD) + i(VA0) + i(VB0) + i(VA1) + i(VB2) + i(VB3) + i(VB4) + i(VB6) + i(VCI))
if draw gt worst
  let worst = draw
  let worst_index = 29
end

* vector 30: A 1f B 93 CI 0
alter VA0 dc = $&vdd_now
alter VB0 dc = $&vdd_now
alter VA1 dc = $&vdd_now
alter VB1 dc = $&vdd_now
alter VA2 dc = $&vdd_now
alter VB2 dc = 0
alter VA3 dc = $&vdd_now
alter VB3 dc = 0
alter VA4 dc = $&vdd_now
alter VB4 dc = $&vdd_now
alter VA5 dc = 0
alter VB5 dc = 0
alter VA6 dc = 0
alter VB6 dc = 0
alter VA7 dc = 0
alter VB7 dc = $&vdd_now
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VA0) + i(VB0) + i(VA1) + i(VB1) + i(VA2) + i(VA3) + i(VA4) + i(VB4) + i(VB7))
if draw gt worst
  let worst = draw
  let worst_index = 30
end

* vector 31: A 75 B 2b CI 0
alter VA0 dc = $&vdd_now
alter VB0 dc = $&vdd_now
alter VA1 dc = 0
alter VB1 dc = $&vdd_now
alter VA2 dc = $&vdd_now
alter VB2 dc = 0
alter VA3 dc = 0
alter VB3 dc = $&vdd_now
alter VA4 dc = $&vdd_now
alter VB4 dc = 0
alter VA5 dc = $&vdd_now
alter VB5 dc = $&vdd_now
alter VA6 dc = $&vdd_now
alter VB6 dc = 0
alter VA7 dc = 0
alter VB7 dc = 0
alter VCI dc = 0
op
let draw = -(i(VDD) + i(VA0) + i(VB0) + i(VB1) + i(VA2) + i(VB3) + i(VA4) + i(VA5) + i(VB5) + i(VA6))
if draw gt worst
  let worst = draw
  let worst_index = 31
end

let max_na = worst * 1e9
echo "max_na = $&max_na"
echo "worst_vector = $&worst_index"
.endc
.end
