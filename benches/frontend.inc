* Ebetrace front end for the cell benches (shield, mismatch): bias, clock
* generator with the estimated clock wiring (40 fF a line until drawn,
* architecture §4 Budgets) and the bezel driver into its 10 pF ring.
* Needs benches/frame_ctrl.inc before it (supplies, clock, controller).
XBIAS vdda 0 ibias vbn bias
XCLK vdda 0 clk en rst ph1 ph1b ph2 ph2b rsti rstib chop chopb clkgen
XBEZ vddb 0 ph1 bezel bezel_drv
CW1 ph1 0 40f
CW2 ph1b 0 40f
CW3 ph2 0 40f
CW4 ph2b 0 40f
CW5 rsti 0 40f
CW6 rstib 0 40f
CW7 chop 0 40f
CW8 chopb 0 40f
CBEZ bezel 0 10p
