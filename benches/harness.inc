* PINS OF THE MACRO UNDER TEST
* The deck sets VDD, VMEMS, VSTORE, CLK, REFRESH and RST_N and the parameter code.
xdut vdd 0 vmems p1 p2 vstore vref ibias trim0 trim1 trim2 trim3 clk refresh rst_n trip henmark_trip

* reference and bias
vref vref_source 0 {vref}
rref vref_source vref 100k
cref vref 0 2p
ibias ibias 0 {ibias}
cibias ibias 0 2p

* trim pins
vtrim0 trim0_source 0 {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_source 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3_source 0 {vdd*(floor(code/8)-2*floor(code/16))}
rtrim0 trim0_source trim0 10k
rtrim1 trim1_source trim1 10k
rtrim2 trim2_source trim2 10k
rtrim3 trim3_source trim3 10k

* logic pins
rclk clk_source clk 1k
rrefresh refresh_source refresh 1k
rrst rst_source rst_n 1k
cclk clk 0 1p
crefresh refresh 0 1p
crst rst_n 0 1p

* status pin
ctrip trip 0 1p

* doubler pin pads
cp1 p1 0 2p
cp2 p2 0 2p

* OPERATING POINT
* Reset holds the sequencer in CLEAR with CLK low at t = 0, so HOLD and GCLK are low. Without these node sets
* gmin and source stepping gave up at typical and slow_cold in the ramp bench, with the clock gate's loop through
* the flip-flops.
.nodeset v(xdut.hold)=0 v(xdut.gclk)=0
