* ----------------------------------------------------------------------------
* skyvane.spice  dual-band outphasing Class-D transmit driver
* ----------------------------------------------------------------------------

.subckt skyvane ph1a ph2a ph1b ph2b en mid_en band rfout vdd vdd_pa vdd_mid vss
+ fband=2.44e9

* ---------------------------------------------------------------- branches
xa      ph1a ph2a en a1 a2 vmid vbst vdd_pa vdd vss  branch
xb      ph1b ph2b en b1 b2 vmid vbst vdd_pa vdd vss  branch

* ---------------------------------------------------------------- internal rails
xmid    mid_en vmid vdd_mid vss                      midbuf
xclk    ph1a clk vdd vss                             inbuf
xboost  clk mid_en vbst vmid vdd vss                 vboost

* The vboost clock buffer loads ph1a, so the other phase pins carry an equal
* dummy buffer to keep the four input delays alike.
xdum2a  ph2a dum2a vdd vss                           inbuf
xdum1b  ph1b dum1b vdd vss                           inbuf
xdum2b  ph2b dum2b vdd vss                           inbuf

* ---------------------------------------------------------------- output network
xcomb   a1 a2 b1 b2 rfout vss                        combiner fband={fband}
xbank   rfout band vdd vss                           bank

* ---------------------------------------------------------------- wire estimates
* drain runs to the transformer ports, about 150 um of wide top metal each
cwa1    a1     vss  25f
cwa2    a2     vss  25f
cwb1    b1     vss  25f
cwb2    b2     vss  25f
* rail and clock runs across the core
cwmid   vmid   vss  40f
cwbst   vbst   vss  40f
cwclk   clk    vss  10f
cwout   rfout  vss  30f

.ends skyvane
