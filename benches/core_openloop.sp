scumble core open-loop gain
.include spice/bias.spice
.param vcm=0.25 heavy=0 trim=0

vdd vdd 0 {vdd}
* mode pin, static, 1 kOhm from the supply or ground as the control lines
eheavy heavy_level 0 vdd 0 {heavy}
rheavy heavy_level heavy 1k
* trim code, TRIM4 the sign, each pin 1 kOhm from the supply or ground
.func trimbit(code, weight) {floor(abs(code)/weight) - 2*floor(abs(code)/(2*weight))}
etrim0 trim0_level 0 vdd 0 {trimbit(trim, 1)}
rtrim0 trim0_level trim0 1k
etrim1 trim1_level 0 vdd 0 {trimbit(trim, 2)}
rtrim1 trim1_level trim1 1k
etrim2 trim2_level 0 vdd 0 {trimbit(trim, 4)}
rtrim2 trim2_level trim2 1k
etrim3 trim3_level 0 vdd 0 {trimbit(trim, 8)}
rtrim3 trim3_level trim3 1k
etrim4 trim4_level 0 vdd 0 {trim < 0 ? 1 : 0}
rtrim4 trim4_level trim4 1k
* bias generator as in the macro, test bias off
xbias 0 ib vdd ready vdd 0 scumble_bias
* source, 10 kOhm
vsrc src 0 dc {vcm} ac 1
rsrc src inp 10k
xdut inp inn out ib heavy trim0 trim1 trim2 trim3 trim4 vdd 0 scumble_core
cl out 0 20p
* dc loop through 1 GH, open above 1 mHz
lfeedback out inn 1g
cground inn 0 1

.control
set wr_singlescale
set wr_vecnames
ac dec 20 0.1 100meg
let gain = v(out)/(v(inp)-v(inn))
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata openloop.txt gain_re gain_im
.endc
.end
