* Ebetrace front end for the shield and mismatch decks, after frame_ctrl.inc
XBIAS vdda 0 ibias vbn bias
XCLK vdda 0 clk en rst ph1 ph1b ph2 ph2b rsti rstib chop chopb clkgen
XBEZ vddb 0 ph1 bezel bezel_drv
* clock wiring until drawn
CW1 ph1 0 40f
CW2 ph1b 0 40f
CW3 ph2 0 40f
CW4 ph2b 0 40f
CW5 rsti 0 40f
CW6 rstib 0 40f
CW7 chop 0 40f
CW8 chopb 0 40f
* bezel ring
CBEZ bezel 0 10p
