* The blocks and wire loads of jial_ldo, placed at the top level so that the core's inner nets
* keep their schematic names on the extracted core. Nodes: vin, vref, vout, fb, gate, pd, nb.
xcore vin 0 fb vref gate pd nb jial_core
xpass vin vout gate pd nb 0 jial_pass
xdivider vout fb 0 jial_divider
xcout vout 0 jial_cout
cw_gate gate 0 300f
cw_fb fb 0 40f
cw_vref vref 0 40f
cw_pd pd 0 200f
cw_nb nb 0 60f
