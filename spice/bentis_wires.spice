* BENTIS estimated wire loads

* Each capacitor sits on a net of the top instance xtop, so every
* whole-circuit testbench names its instance xtop. The core is drawn, so only
* the lines between the bias and the core, which stay schematic, are estimated.

* bias lines across the core
cw_vbn xtop.vbn 0 50f
cw_vbp xtop.vbp 0 50f
cw_vcas xtop.vcas 0 50f
