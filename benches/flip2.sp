* Flipped mirror pair testbench

* Drive both bits with the same operands and carry in, so that the carry
* outputs joined at the shared edge never contend. Each state holds 2 ns.
.param period = 2n
VDD VDD 0 {vdd}
VSS VSS 0 0
VA  A  0 PULSE(0 {vdd} {1*period} 20p 20p {1*period - 20p} {2*period})
VB  B  0 PULSE(0 {vdd} {2*period} 20p 20p {2*period - 20p} {4*period})
VCI CI 0 PULSE(0 {vdd} {4*period} 20p 20p {4*period - 20p} {8*period})
X1 A B CI SN0 A B CI SN1 CON VDD VSS icc_flip2_mirror
CL0 SN0 0 2f
CL1 SN1 0 2f
CLC CON 0 2f

.tran 10p {8*period}

.control
  set num_threads = 1
  run
  let errors = 0
  let worst = 0
  let state = 0
  while state lt 8
    * Sample each state just before the inputs move
    let t = (state + 1) * 2n - 50p
    let a = floor(state % 2)
    let b = floor((state / 2) % 2)
    let c = floor(state / 4)
    let ones = a + b + c
    let sum_n = (ones % 2) eq 0
    let carry_n = ones lt 2
    meas tran v_sn0 find v(SN0) at=$&t
    meas tran v_sn1 find v(SN1) at=$&t
    meas tran v_con find v(CON) at=$&t
    let vdd_now = v(VDD)[0]
    let miss = 0
    foreach node v_sn0 v_sn1
      let want = sum_n * vdd_now
      let off = abs($node - want)
      if off gt 0.1 * vdd_now
        let miss = miss + 1
      end
      if off gt worst
        let worst = off
      end
    end
    let off = abs(v_con - carry_n * vdd_now)
    if off gt 0.1 * vdd_now
      let miss = miss + 1
    end
    if off gt worst
      let worst = off
    end
    let errors = errors + miss
    let state = state + 1
  end
  echo "errors = $&errors"
  echo "worst_offset_v = $&worst"
.endc
.end
