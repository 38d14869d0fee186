StrongARM offset and trim search
.include @HEADER@
.include @NETLIST@

* Supply
vsupply vdd 0 {vdd}

* Preamplifier output model, 1 kohm and 60 fF on each side
vinput_p source_p 0 1.0
vinput_n source_n 0 1.0
xsource_p source_p in_p 0 sky130_fd_pr__res_high_po_5p73 l=16.4 mult=1 m=1
xsource_n source_n in_n 0 sky130_fd_pr__res_high_po_5p73 l=16.4 mult=1 m=1
xnode_p in_p 0 sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35 mult=1 m=1
xnode_n in_n 0 sky130_fd_pr__cap_mim_m3_1 w=5.35 l=5.35 mult=1 m=1

* Strobe, 800 MHz with 40 ps edges, through a two-inverter driver
vstrobe strobe_source 0 pulse(0 {vdd} 0.3n 40p 40p 585p 1.25n)
xdrive1_n strobe_b strobe_source 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
xdrive1_p strobe_b strobe_source vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xdrive2_n clk strobe_b 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1 m=1
xdrive2_p clk strobe_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1
cw_clk clk 0 10f

* Trim code, static logic levels
vtrim7 trim7 0 0
vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0

* Comparator, its latch and the demultiplexer input on q
xcomparator in_p in_n clk trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 out_p out_n vdd 0 rx_strongarm
xlatch out_p out_n q vdd 0 rx_srlatch
xnext_n q_next q 0 0 sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 mult=1 m=1
xnext_p q_next q vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 mult=1 m=1

.control
set num_threads=1
option noinit
save v(out_p) v(out_n) v(q) v(vdd)

* Create every search vector before the first analysis, so that each lives in the const plot
let supply = @SUPPLY@
let common = 1.0
let window = 0.35
let steps = 14
let phase = 0
let step = 0
let low_input = -window
let high_input = window
let input = 0
let code = 0
let bit = 7
let found = 0
let neighbour = 0
let searched = 0
let searched_trip = 0
let word = 0
let index = 0
let level = 0
let trips = vector(6)
let decisions = 0
let unresolved = 0
let failure = 0
let out_p_end = -1
let out_n_end = -1
let q_hold = -1
let supply_seen = -1
let decision = -1
let raw_trip = 0
let residual_trip = 0
let low_trip = 0
let high_trip = 0
let input_mv = 0

* Phases: 0 raw trip at code 0, 1 code search at zero input, 2 trip at the searched code,
* 3 trip at its neighbour on the side of zero, 4 trip at code -128, 5 at code 127
while phase lt 6

  * Choose the input and the code of this step
  let input = (low_input + high_input)/2
  if step eq 0
    let input = low_input
  end
  if step eq 1
    let input = high_input
  end
  if phase eq 0
    let code = 0
  end
  if phase eq 1
    let input = 0
    let code = found + 2^bit - 128
  end
  if phase eq 2
    let code = found - 128
  end
  if phase eq 3
    let code = neighbour - 128
  end
  if phase eq 4
    let code = -128
  end
  if phase eq 5
    let code = 127
  end

  * Apply the differential input around the common mode
  let level = common + input/2
  alter vinput_p dc = $&level
  let level = common - input/2
  alter vinput_n dc = $&level

  * Apply the code as eight two's complement bits
  let word = code + 256*(code lt 0)
  let index = 0
  while index lt 8
    let level = supply*(floor(word/2^index) - 2*floor(word/2^(index + 1)))
    alter vtrim$&index dc = $&level
    let index = index + 1
  end

  * Run one strobe and read the outputs at the end of evaluation and q during precharge
  tran 10p 1.3n
  let out_p_end = -1
  let out_n_end = -1
  let q_hold = -1
  let supply_seen = -1
  meas tran out_p_read find v(out_p) at=0.88n
  meas tran out_n_read find v(out_n) at=0.88n
  let out_p_end = out_p_read
  let out_n_end = out_n_read
  let q_hold = v(q)[length(time) - 1]
  let supply_seen = v(vdd)[length(time) - 1]
  destroy
  let decisions = decisions + 1

  * Decide: 1 when out_p fell, 0 when out_n fell
  let decision = -1
  if out_p_end lt 0 or out_n_end lt 0 or q_hold lt -0.1
    let failure = 1
    break
  end
  if abs(supply_seen - supply) gt 0.001
    let failure = 2
    break
  end
  if out_p_end lt out_n_end
    let decision = 1
  end
  if out_n_end lt out_p_end
    let decision = 0
  end
  if decision lt 0
    let failure = 3
    break
  end

  * A resolved decision must be the one the latch holds
  if abs(out_p_end - out_n_end) lt 0.6*supply
    let unresolved = unresolved + 1
  else
    if decision eq 1 and q_hold lt 0.8*supply
      let failure = 4
      break
    end
    if decision eq 0 and q_hold gt 0.2*supply
      let failure = 4
      break
    end
  end
  let input_mv = input*1000
  echo search step $&decisions phase $&phase code $&code input_mv $&input_mv decision $&decision

  * Keep the bit while the trip point still lies below zero input
  if phase eq 1
    if decision eq 1
      let found = found + 2^bit
    end
    let bit = bit - 1
    if bit lt 0
      let phase = 2
      let step = 0
    end
  else

    * Check the bracket, then halve it
    if step eq 0 and decision eq 1
      let failure = 5
      break
    end
    if step eq 1 and decision eq 0
      let failure = 6
      break
    end
    if step gt 1
      if decision eq 1
        let high_input = input
      else
        let low_input = input
      end
    end
    let step = step + 1
    if step eq steps + 2
      let trips[phase] = (low_input + high_input)/2
      let phase = phase + 1
      let step = 0
      let low_input = -window
      let high_input = window

      * Take the neighbour toward zero trip, or the code itself at either end of the range
      if phase eq 3
        let neighbour = found + 1 - 2*(trips[2] gt 0)
        if neighbour lt 0 or neighbour gt 255
          let neighbour = found
        end
      end
    end
  end
end

* Keep the searched code or its neighbour, whichever trips nearer zero
let searched = found - 128
let searched_trip = trips[2]*1000
if abs(trips[3]) lt abs(trips[2])
  let found = neighbour
  let trips[2] = trips[3]
end

* Report for the script
let found = found - 128
let raw_trip = trips[0]*1000
let residual_trip = trips[2]*1000
let low_trip = trips[4]*1000
let high_trip = trips[5]*1000
echo search failure $&failure
echo search decisions $&decisions
echo search unresolved $&unresolved
echo search code $&found
echo search searched_code $&searched
echo search searched_trip_mv $&searched_trip
echo search raw_trip_mv $&raw_trip
echo search residual_trip_mv $&residual_trip
echo search low_trip_mv $&low_trip
echo search high_trip_mv $&high_trip
.endc
.end
