scumble trim monotonic step
.include spice/scumble.spice
.param heavy=0 trim=0

vdd vdd 0 {vdd}
* mode pin, static, 1 kOhm from the supply or ground as the control lines
eheavy heavy_level 0 vdd 0 {heavy}
rheavy heavy_level heavy 1k
* trim code, TRIM4 the sign, each pin 1 kOhm from the supply or ground
.include benches/trim_code.inc
* test controls held low, 1 kOhm as from the sequencer's gates
vcontrol control 0 0
rtest control test 1k
rlevel control level 1k
rwindow control window 1k
vsrc src 0 0.25
rsrc src vin 10k
xdut vin out out test level window above below ready heavy trim0 trim1 trim2 trim3 trim4 vdd 0 scumble
cl out 0 20p

.control
* the follower at 0.25 V, one operating point a code from -15 to +15; ngspice variables carry the
* figures past reset, and the offset rises with the code (trim_range's span_pos_mv and span_neg_mv)
set code = -15
set ready_low = 0
set step_min = 1e9
while $code <= 15
  alterparam trim = $code
  reset
  * as trim/bench.py: straight to source stepping, near 1.5 s a point on the extracted blocks
  option noopiter gminsteps=0
  op
  let vos_mv = (v(out) - v(vin))*1e3
  let ready_v = v(ready)
  * an operating point that missed the bias's start-up leaves READY low;
  * signoff takes a line that starts with Error as a void run
  if ready_v < 0.5*v(vdd)
    let count = $ready_low + 1
    set ready_low = $&count
    echo "Error: READY is low at code $code"
  end
  if $code > -15
    let step = vos_mv - $vos_last
    if step < $step_min
      set step_min = $&step
      set step_min_code = $code_last
    end
  end
  echo "code $code: offset $&vos_mv mV, READY $&ready_v V"
  set vos_last = $&vos_mv
  set code_last = $code
  let next = $code + 1
  set code = $&next
end

* no figure unless READY was high at every code
if $ready_low = 0
  let step_min_mv = $step_min
  let step_min_code = $step_min_code
  print step_min_mv step_min_code
end
.endc
.end
