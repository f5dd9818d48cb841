* clock buffer with power-down gate

.subckt clkgate clk pd rst_n clkc clkd vddd vss

* PD SYNCHRONISER
* The flops run on the falling edge of CLK, so the gate enable moves while CLK is low and the
* latch clock gate below never cuts a high phase short. They carry the inverse of PD, so
* their reset state is the powered-down one and RST_N alone stops the clock. RST_N also
* holds their clock, so that a clock left running in reset draws almost nothing.
xclkn clkn clk rst_n vddd vss sg13g2_nand2_1
xpdn run pd vddd vss sg13g2_inv_1
xsync1 runm runm_n clkn run rst_n vddd vss sg13g2_dfrbp_1
xsync2 enable enable_n clkn runm rst_n vddd vss sg13g2_dfrbp_1

* CLOCK GATE
xgate gclk clk enable vddd vss sg13g2_lgcp_1

* CLKC DRIVER
* Fanout of about four per stage into 0.5 pF. The last stage is three inv_16 in parallel.
xc1 gclkn gclk vddd vss sg13g2_inv_1
xc2 gclkb gclkn vddd vss sg13g2_inv_4
xc3 clkcn gclkb vddd vss sg13g2_inv_16
xc4a clkc clkcn vddd vss sg13g2_inv_16
xc4b clkc clkcn vddd vss sg13g2_inv_16
xc4c clkc clkcn vddd vss sg13g2_inv_16

* CLKD DRIVER
xd1 clkd gclkb vddd vss sg13g2_inv_4        ; nineteen register clock pins and 40 fF of wire

.ends
