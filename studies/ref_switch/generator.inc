* ============================================================================
* generator.inc
* Lumped stepsine output stage and bias chain
* ============================================================================

* ----------------------------------------------------------------------------
* Sizes
* ----------------------------------------------------------------------------
.param units             = 388
.param reference_units   = {units * 24 / 40}
.param switch_width      = 5.74u
.param cascode_offset    = 0.63
.param nmos_cascode_gate = 0.65

* ----------------------------------------------------------------------------
* Output array, all branches on
* ----------------------------------------------------------------------------
.subckt output_array vdd gate cascode_gate out
XSWITCH  source  0            vdd    vdd sg13_lv_pmos w={switch_width} l=0.13u ng=2
XMIRROR  drain   gate         source vdd sg13_lv_pmos w=0.5u l=1u   m={units}
XCASCODE out     cascode_gate drain  vdd sg13_lv_pmos w=0.5u l=0.5u m={units}
.ends

* ----------------------------------------------------------------------------
* PMOS reference diode with cascode
* ----------------------------------------------------------------------------
* The multiplier is not an integer (232.8 at 388 units). PSP takes a real
* mult, which keeps the unit geometry and the array current density.
.subckt reference vdd source gate cascode_gate
XMIRROR  drain   gate         source vdd sg13_lv_pmos w=0.5u l=1u   m={reference_units}
XCASCODE gate    cascode_gate drain  vdd sg13_lv_pmos w=0.5u l=0.5u m={reference_units}
.ends

* Width scaled by 24/40 to give the array switch drop at the reference current.
.subckt reference_switch vdd source
XSWITCH  source  0            vdd    vdd sg13_lv_pmos w={switch_width * 24 / 40} l=0.13u ng=2
.ends

* ----------------------------------------------------------------------------
* NMOS input diode, reference feed and sink
* ----------------------------------------------------------------------------
.subckt nmos_bias feed sink
IREF       0            iref          dc 2u
VNCASCODE  cascode_gate 0             dc {nmos_cascode_gate}
XDIODE     iref         iref          0            0 sg13_lv_nmos w=1u l=1u   m=2
XFEED      feed_source  iref          0            0 sg13_lv_nmos w=1u l=1u   m=24
XFEEDCASC  feed         cascode_gate  feed_source  0 sg13_lv_nmos w=1u l=0.5u m=24
XSINK      sink_source  iref          0            0 sg13_lv_nmos w=1u l=1u   m=20
XSINKCASC  sink         cascode_gate  sink_source  0 sg13_lv_nmos w=1u l=0.5u m=20
.ends
