* VBN as the row loads it: seven more cells on the same gates, each with its
* shield and its Y tied through 1 Gohm, so they hold an operating point in
* every gate state
VTIEL ytiel 0 {vstart}
XL1 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart platel1 outl1 sensor_cell
CSL1 platel1 outl1 {80f - cdrawn}
RTL1 xl1.y ytiel 1G
XL2 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart platel2 outl2 sensor_cell
CSL2 platel2 outl2 {80f - cdrawn}
RTL2 xl2.y ytiel 1G
XL3 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart platel3 outl3 sensor_cell
CSL3 platel3 outl3 {80f - cdrawn}
RTL3 xl3.y ytiel 1G
XL4 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart platel4 outl4 sensor_cell
CSL4 platel4 outl4 {80f - cdrawn}
RTL4 xl4.y ytiel 1G
XL5 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart platel5 outl5 sensor_cell
CSL5 platel5 outl5 {80f - cdrawn}
RTL5 xl5.y ytiel 1G
XL6 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart platel6 outl6 sensor_cell
CSL6 platel6 outl6 {80f - cdrawn}
RTL6 xl6.y ytiel 1G
XL7 vdda 0 vbn ph1 ph1b ph2 ph2b rsti rstib chop chopb vstart platel7 outl7 sensor_cell
CSL7 platel7 outl7 {80f - cdrawn}
RTL7 xl7.y ytiel 1G
