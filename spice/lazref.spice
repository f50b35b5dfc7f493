* =============================================================================
* lazref.spice      Lazref 600 mV reference, top level
* =============================================================================

.subckt lazref vdd vss vref trim0 trim1 trim2 trim3 trim4

xcore vdd vss vg vcas vn vf a r0_top r0_bottom c d e f a_tap b_tap vl lazref_core
xdiv  vdd vss vg vcas vn vf c d e f c_tap e_tap f_tap vbp lazref_divider

xa0 vdd vss b_tap a_tap vg vbp lazref_ota_a0
xa1 vdd vss e_tap c_tap vn vbp lazref_ota
xa2 vdd vss f_tap a_tap vf vbp lazref_ota

xstart vdd vss vg r0_top r0_bottom byp hold vbp vcas lazref_startup

xtrim vdd vss vg vcas vl byp hold trim0 trim1 trim2 trim3 trim4 vref vbp lazref_trim

.ends lazref
