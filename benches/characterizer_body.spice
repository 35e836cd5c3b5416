* characterizer bench body

.include ../spice/replica_line.spice
.include ../spice/characterizer.spice

* reference period and first rising edge
.param tref=16n
.param tfirst=8n

* reset frames after power-up and between readings
.param lead=10
.param rest=3

* timestep comb
.param comb_spacing=80p
.param comb_window=7n
.param comb_margin=0.8n

* Release edges of the readings, in reference periods: tap 0, tap 32, and tap 0 with
* omissions at two settings. A reading is a lead-in frame and `frames` counted frames.
* The run ends two periods after the last CK edge, once its bit has been read.
.param span={4*frames + 4 + 4*rest}
.param r0={4*lead}
.param r1={r0 + span}
.param r2={r1 + span}
.param r3={r2 + span}
.param tstop={tfirst + (r3 + 4*frames + 6)*tref}

* Timing for the control section, which cannot read parameters, carried as the corners of a
* PWL that drives nothing
vsettings settings 0 pwl(0 {tref} 1 {tfirst} 2 {frames} 3 {comb_spacing} 4 {comb_window} 5 {r0} 6 {span} 7 {comb_margin})
rsettings settings 0 1meg

* Timestep comb, filled in frame by frame by the control section. The replica line reads up
* to 14% slow when ngspice steps across its edges in 50 ps or more, so breakpoints every
* comb_spacing are placed over the rising edge that the frame sends down the line, through
* the line to the pump switches, over the rising edge of S0, where the charge pulse starts,
* over the falling edge of S1 and S0, where both pump pulses end, and over the comparator's
* decision, which coarse steps can turn. At 80 ps the 32 stages read 0.8% slower than with
* 5 ps steps throughout. The comb over the edge sent down the line ends comb_margin after that
* edge leaves the line, at the delay measured on the reading's lead-in frame, which is combed
* over the whole comb_window. Past the line's output the pump only integrates until its pulses end.
vcomb comb 0 pwl(0 0 1 0)
rcomb comb 0 1meg

* Control inputs, moved 0.5 ns after a rising edge as the logic's flops would.
* int_reset rises with the CK edge that ends a reading and falls `rest` frames later.
vreset_source reset_source 0 pwl(
+ 0 {vdd}
+ {tfirst + r0*tref + 0.5n} {vdd} {tfirst + r0*tref + 0.6n} 0
+ {tfirst + (r1 - 4*rest)*tref + 0.5n} 0 {tfirst + (r1 - 4*rest)*tref + 0.6n} {vdd}
+ {tfirst + r1*tref + 0.5n} {vdd} {tfirst + r1*tref + 0.6n} 0
+ {tfirst + (r2 - 4*rest)*tref + 0.5n} 0 {tfirst + (r2 - 4*rest)*tref + 0.6n} {vdd}
+ {tfirst + r2*tref + 0.5n} {vdd} {tfirst + r2*tref + 0.6n} 0
+ {tfirst + (r3 - 4*rest)*tref + 0.5n} 0 {tfirst + (r3 - 4*rest)*tref + 0.6n} {vdd}
+ {tfirst + r3*tref + 0.5n} {vdd} {tfirst + r3*tref + 0.6n} 0
+ {tfirst + (r3 + span - 4*rest)*tref + 0.5n} 0 {tfirst + (r3 + span - 4*rest)*tref + 0.6n} {vdd})

* tap 32 for the second reading, changed while int_reset holds
vtap_source tap_source 0 pwl(
+ 0 0
+ {tfirst + (r1 - 2*rest)*tref + 0.5n} 0 {tfirst + (r1 - 2*rest)*tref + 0.6n} {vdd}
+ {tfirst + (r2 - 2*rest)*tref + 0.5n} {vdd} {tfirst + (r2 - 2*rest)*tref + 0.6n} 0)

* Omission requests for frames 1, 9, 17 and so on (third reading) and 1, 3, 5 and so on
* (fourth reading). A request for frame j is held from edge 4j-2 to 4j+2 after release,
* around the falling edge at 4j+0.5 where the characterizer registers it.
* A request only takes effect in a frame that selects S0, so a setting can lose requests.
* On the ideal loop, for tap-0 readings up to 0.25, one in two still gives 3 omissions or
* more in 16 frames and 2 or more in 8, where one in eight gives 2 and 1 at most, so the two
* settings never coincide. In 8 frames that needs a start within half a count of vref, which
* the reset gives.
vone_in_eight one_in_eight 0 pulse(0 {vdd} {tfirst + (r2 + 2)*tref + 0.5n} 100p 100p {4*tref - 100p} {32*tref})
vone_in_two one_in_two 0 pulse(0 {vdd} {tfirst + (r3 + 2)*tref + 0.5n} 100p 100p {4*tref - 100p} {8*tref})
vwindow_eight window_eight 0 pulse(0 {vdd} {tfirst + (r2 + 1)*tref + 0.5n} 100p 100p {(4*frames + 2)*tref} {4*tstop})
vwindow_two window_two 0 pulse(0 {vdd} {tfirst + (r3 + 1)*tref + 0.5n} 100p 100p {(4*frames + 2)*tref} {4*tstop})
xomit_gate one_in_eight window_eight one_in_two window_two vss vss vdd vdd omit_request sky130_fd_sc_hd__a22o_1

* supplies, reference, bias, control buffers, device and capture flop
.include characterizer_fixture.spice

* C_int starts empty, as after power-up, so the first int_reset must charge it to vref
.ic v(xchr.cap)=0

* Keep only the nets that the control section reads. A 128-frame run with every node saved
* does not fit in memory.
.save v(vdd) v(vref) v(int_reset) v(cal_omit) v(chr_bit) i(vcharacterizer)
.save v(xchr.cap) v(xchr.q1_b) v(xchr.line_in) v(xchr.line_out) v(xchr.bit_next)

.tran 4n {tstop}

.control
set num_threads=1
option klu

* Comb the frames as they come. Which edge a frame sends down the line is known only once
* the bit before it is decided, so the run stops on the falling edge of ref after each
* decision, reads the bit that chr_bit takes on that edge and combs the next frame: its S1
* edge only if the frame selects S1, its S0 edge, where the charge pulse starts, the falling
* edge of S1 and S0, and the comparator's decision. Every stop and every last corner of a
* comb falls on an edge of the reference source, which is a breakpoint already.
* The loop keeps to names that the records below do not use, because a vector taken from
* a simulated one keeps its time scale and wrdata then refuses a record of the same name.
let timing = @vsettings[pwl]
let tref = timing[1]
let tfirst = timing[3]
let counted = timing[5]
let spacing = timing[7]
let long = floor(timing[9]/spacing)
let short = floor(1.6n/spacing)
let pump_only = floor(1.2n/spacing)
let margin = timing[15]
let vhalf_supply = 0.9
let opening = tfirst + timing[11]*tref
let period = timing[13]
let readings = 4
let room = 2*(4*long + 4*short) + 6
let corners = vector(room)
let corners[0] = 0
let corners[1] = 0
let entry = 2
let after_one = 0
let stops = 0
let number = 0
while number lt readings
  let released = opening + number*period*tref
  let line_teeth = long
  let frame_number = 0
  while frame_number le counted
    * comb the frame
    * The edge that the frame sends down the line gets line_teeth, the S0 edge of a frame that
    * selects S1 only the comb of the charge pulse's start.
    let window = 1
    while window le 4
      let sends = (window eq 1)*(after_one gt 0) + (window eq 2)*(after_one eq 0)
      let teeth = line_teeth*sends + pump_only*(window eq 2)*(sends eq 0) + short*(window gt 2)
      let tooth = 0
      while tooth lt teeth
        let corners[entry] = released + (4*frame_number + window)*tref + tooth*spacing
        let corners[entry + 1] = 1m*(tooth - 2*floor(tooth/2))
        let entry = entry + 2
        let tooth = tooth + 1
      end
      let window = window + 1
    end
    let after_one = 0

    * run to the falling edge after the decision and read the bit
    if frame_number lt counted
      let corners[entry] = released + (4*frame_number + 5)*tref
      let corners[entry + 1] = 0
      let corners[entry + 2] = 1
      let corners[entry + 3] = 0
      let comb_corners = vector(entry + 4)
      let copied = 0
      while copied lt entry + 4
        let comb_corners[copied] = corners[copied]
        let copied = copied + 1
      end
      alter @vcomb[pwl] = comb_corners
      let halt = released + (4*frame_number + 4.5)*tref
      stop when time > $&halt
      if stops eq 0
        run
      else
        resume
      end
      delete all
      let stops = stops + 1
      let latest = length(time) - 1
      let after_one = v(xchr.bit_next)[latest] gt v(vdd)[latest]/2

      * time the lead-in frame's edge through the line and size the comb of the frames after it
      if frame_number eq 0
        let vhalf_supply = v(vdd)[latest]/2
        let sent_at = released + 2*tref
        let line_arrival = -1
        meas tran line_arrival when v(xchr.line_out)=$&vhalf_supply rise=1 td=$&sent_at
        if line_arrival gt sent_at
          let line_teeth = ceil((line_arrival - sent_at + margin)/spacing)
          if line_teeth gt long
            let line_teeth = long
          end
        end
        let line_ns = (line_arrival - sent_at)*1e9
        echo "characterizer: reading $&number, lead-in edge through the line in $&line_ns ns, $&line_teeth teeth a line edge"
        rusage time
      end
      let corners = vector(room)
      let entry = 0
    end
    let frame_number = frame_number + 1
  end
  let number = number + 1
end

* run the last frame and the reset after it
let corners[entry] = 1
let corners[entry + 1] = 0
let comb_corners = vector(entry + 2)
let copied = 0
while copied lt entry + 2
  let comb_corners[copied] = corners[copied]
  let copied = copied + 1
end
alter @vcomb[pwl] = comb_corners
resume
rusage everything

* Sample each frame at its CK edge. C_int and vref are taken 2 ns before the edge, while the
* pump is idle, the omission request at the falling edge that registers it, and the bit
* after it is registered.
let vmid = v(vdd)[0]/2
let settings = @vsettings[pwl]
let frames = settings[5]
let count = 4*(frames + 1)
let reading = vector(count)
let frame = vector(count)
let clock = vector(count)
let capacitor = vector(count)
let reference = vector(count)
let bit = vector(count)
let request = vector(count)
let delay = vector(2*frames)
let excursion = vector(4)
let current = vector(4)
let deviation = abs(v(xchr.cap) - v(vref))
let row = 0
let i = 0
while i lt 4
  let edge = i + 1
  let release = -1
  let finish = -1
  meas tran release when v(int_reset)=$&vmid fall=$&edge
  meas tran finish when v(int_reset)=$&vmid rise=$&edge
  let peak = -1
  let supply = 1
  meas tran peak max deviation from=$&release to=$&finish
  meas tran supply avg i(vcharacterizer) from=$&release to=$&finish
  let excursion[i] = peak
  let current[i] = -supply
  let n = 0
  while n le frames
    let rise = n + 1
    let ck = -1
    meas tran ck when v(xchr.q1_b)=$&vmid rise=$&rise td=$&release
    let before = ck - 2n
    let registered = ck + 8n
    let settled = ck + 24n
    let vc = -1
    let vr = -1
    let vb = -1
    let vo = -1
    meas tran vc find v(xchr.cap) at=$&before
    meas tran vr find v(vref) at=$&before
    meas tran vb find v(chr_bit) at=$&settled
    meas tran vo find v(cal_omit) at=$&registered
    let reading[row] = i
    let frame[row] = n
    let clock[row] = ck
    let capacitor[row] = vc
    let reference[row] = vr
    let bit[row] = vb/(2*vmid)
    let request[row] = vo/(2*vmid)
    * time the line directly in the two tap readings
    if i lt 2
      if n gt 0
        let line_in = -1
        let line_out = -1
        meas tran line_in when v(xchr.line_in)=$&vmid rise=1 td=$&last
        meas tran line_out when v(xchr.line_out)=$&vmid rise=1 td=$&line_in
        let delay[i*frames + n - 1] = line_out - line_in
      end
    end
    let last = ck
    let row = row + 1
    let n = n + 1
  end
  let i = i + 1
end

* write the records for the post script
setplot new
let row = vector(tran1.count)
let reading = tran1.reading
let frame = tran1.frame
let clock = tran1.clock
let capacitor = tran1.capacitor
let reference = tran1.reference
let bit = tran1.bit
let request = tran1.request
set wr_singlescale
set wr_vecnames
wrdata characterizer_frames.txt reading frame clock capacitor reference bit request
setplot new
let index = vector(2*tran1.frames)
let delay = tran1.delay
wrdata characterizer_direct.txt delay
setplot new
let index = vector(4)
let excursion = tran1.excursion
let current = tran1.current
wrdata characterizer_readings.txt excursion current
.endc
