* ebetrace_row: eight-cell read-out row
.subckt ebetrace_row VDDA VSSA VDDB IBIAS VSTART CLK EN RST SEL0 SEL1 SEL2 MEN
+ PLATE0 PLATE1 PLATE2 PLATE3 PLATE4 PLATE5 PLATE6 PLATE7
+ SHIELD0 SHIELD1 SHIELD2 SHIELD3 SHIELD4 SHIELD5 SHIELD6 SHIELD7
+ BEZEL AOUT cwire=40f

XBIAS VDDA VSSA IBIAS VBN bias
XCLK VDDA VSSA CLK EN RST PH1 PH1B PH2 PH2B RSTI RSTIB CHOP CHOPB clkgen

* bezel driver on its own supply
XBEZ VDDB VSSA PH1 BEZEL bezel_drv

* cells, each OUT drives its own shield
XC0 VDDA VSSA VBN PH1 PH1B PH2 PH2B RSTI RSTIB CHOP CHOPB VSTART PLATE0 SHIELD0 sensor_cell
XC1 VDDA VSSA VBN PH1 PH1B PH2 PH2B RSTI RSTIB CHOP CHOPB VSTART PLATE1 SHIELD1 sensor_cell
XC2 VDDA VSSA VBN PH1 PH1B PH2 PH2B RSTI RSTIB CHOP CHOPB VSTART PLATE2 SHIELD2 sensor_cell
XC3 VDDA VSSA VBN PH1 PH1B PH2 PH2B RSTI RSTIB CHOP CHOPB VSTART PLATE3 SHIELD3 sensor_cell
XC4 VDDA VSSA VBN PH1 PH1B PH2 PH2B RSTI RSTIB CHOP CHOPB VSTART PLATE4 SHIELD4 sensor_cell
XC5 VDDA VSSA VBN PH1 PH1B PH2 PH2B RSTI RSTIB CHOP CHOPB VSTART PLATE5 SHIELD5 sensor_cell
XC6 VDDA VSSA VBN PH1 PH1B PH2 PH2B RSTI RSTIB CHOP CHOPB VSTART PLATE6 SHIELD6 sensor_cell
XC7 VDDA VSSA VBN PH1 PH1B PH2 PH2B RSTI RSTIB CHOP CHOPB VSTART PLATE7 SHIELD7 sensor_cell

* readout
XMUX VDDA VSSA SHIELD0 SHIELD1 SHIELD2 SHIELD3 SHIELD4 SHIELD5 SHIELD6 SHIELD7
+ SEL0 SEL1 SEL2 MEN MUXOUT AOUT colmux
XBUF VDDA VSSA VBN MUXOUT AOUT outbuf

* clock wiring until drawn, cwire = 0 once the row is extracted
CW1 PH1 VSSA {cwire}
CW2 PH1B VSSA {cwire}
CW3 PH2 VSSA {cwire}
CW4 PH2B VSSA {cwire}
CW5 RSTI VSSA {cwire}
CW6 RSTIB VSSA {cwire}
CW7 CHOP VSSA {cwire}
CW8 CHOPB VSSA {cwire}
.ends ebetrace_row
