scumble_macro follower step with the clock running
.include spice/macro.spice
.param cload=20p heavy=0 trim=0
.param period={1/32768}
* first clock edge, so that edges fall in the settled half of both holds
* (71, 86 and 102 us after the rise at 20 us; 178, 193 and 208 us after the fall at 120 us)
.param clock_at=10u

* hub supply: the analog and digital pins join at one node behind the grid
vsupply supply 0 {vdd}
* always-on straps are narrow, so a few ohms to the nearest regulator's tap
rgrid_vdd supply vdd 5
* the return is the same grid's other layer
rgrid_vss vss 0 5
* no inductance: the package's lies behind the regulator and its capacitor, not in the on-chip grid
* the hub's decap next to the IP, a few tens of pF as the always-on domain places near a block
chub vdd vss 20p

* mode pin, static, 1 kOhm from the supply or ground as the control lines
eheavy heavy_level 0 vdd 0 {heavy}
rheavy heavy_level heavy 1k
* trim code, TRIM4 the sign, each pin 1 kOhm from the supply or ground
.include benches/trim_code.inc

* hub clock and test enable, 1 kOhm sources; the clock's edges 1 ns
vclock clock_source 0 pulse(0 {vdd} {clock_at} 1n 1n {period/2-1n} {period})
rclock clock_source clk 1k
vtest_en test_en_source 0 0
rtest_en test_en_source test_en 1k

* source, 10 kOhm with 1 us edges
vsrc src 0 pwl(0 0.2 20u 0.2 21u 0.35 120u 0.35 121u 0.2 220u 0.2)
rsrc src vin 10k
xdut vin out out heavy trim0 trim1 trim2 trim3 trim4 clk test_en done pass vdd vss vdd vss scumble_macro
cl out 0 {cload}
* wire loads of the status lines
cw_done done 0 5f
cw_pass pass 0 5f

.control
set wr_singlescale
set wr_vecnames
tran 0.1u 220u
* the simulator's own time for the run record
rusage time
let edges = vector(3)
let edges[0] = 20u
let edges[1] = 120u
let edges[2] = 220u
wrdata follower_macro.txt v(out) v(vin) v(clk) v(vdd) edges
.endc
.end
