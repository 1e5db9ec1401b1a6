* level_up: OUT's delay after each edge of IN, and its high and low levels
.include ../netlist/level_up.spice

* supplies through the 1 ohm of a board regulator
VCORE vcore 0 {vdd}
RCORE vcore VDD 1
VHIGH vhigh 0 {vddh}
RHIGH vhigh VDDH 1
VGND VSS 0 0

* IN rises at 1 us and falls at 3 us, 1 ns edges through 1 k, as the register's PCODE pin drives it
VIN drive 0 PWL(0 0 1u 0 1.001u {vdd} 3u {vdd} 3.001u 0)
RIN drive IN 1k

* a code bit's switch gates, as the schematic's own bound
COUT OUT 0 25f
COUTB OUTB 0 25f

xdut IN VDD VDDH VSS OUT OUTB level_up

.control
save v(in) v(out) v(outb)
tran 0.1n 5u 0 1n

let core = @vcore[dc]
let high = @vhigh[dc]
let half_core = core / 2
let half_high = high / 2
set in_level = "$&half_core"
set out_level = "$&half_high"

* A failed measure keeps its old value, so each one starts at a sentinel.
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
let out_low_start = -1e3
let out_high = -1e3
let out_low_end = -1e3
let outb_high_start = -1e3
meas tran in_rise when v(in)=$in_level rise=1
meas tran in_fall when v(in)=$in_level fall=1
meas tran out_rise when v(out)=$out_level rise=1
meas tran out_fall when v(out)=$out_level fall=1
meas tran out_low_start find v(out) at=0.9u
meas tran outb_high_start find v(outb) at=0.9u
meas tran out_high find v(out) at=2.9u
meas tran out_low_end find v(out) at=4.9u
if in_rise < 0 or in_fall < 0 or out_rise < 0 or out_fall < 0
  echo "Error: OUT or IN missed one of its crossings"
end
if out_low_start < -100 or out_high < -100 or out_low_end < -100 or outb_high_start < -100
  echo "Error: a level of OUT or OUTB found no value"
end

* the state before the first edge, from the operating point
if out_low_start > 0.2 or outb_high_start < high - 0.2
  echo "Error: OUT was not low and OUTB high before IN rose"
end

let rise_delay_ns = 1e9 * (out_rise - in_rise)
let fall_delay_ns = 1e9 * (out_fall - in_fall)
let delay_ns = 0.5 * (rise_delay_ns + fall_delay_ns + abs(rise_delay_ns - fall_delay_ns))
let out_high_drop_mv = 1e3 * (high - out_high)
let out_low_mv = 1e3 * out_low_end
print delay_ns rise_delay_ns fall_delay_ns out_high_drop_mv out_low_mv
.endc
.end
