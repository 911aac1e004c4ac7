ref_switch supply-to-output transadmittance, all branches on
* ============================================================================
* psrr.sp
* Reference switch study, four bias variants
* ============================================================================

.include corner.inc
.include generator.inc

* ----------------------------------------------------------------------------
* Mid-supply load reference
* ----------------------------------------------------------------------------
VMID         mid                   0                     dc {vdd / 2}
VDUMP        dump                  0                     dc 0.6

* ----------------------------------------------------------------------------
* Variant a, reference without source switch
* ----------------------------------------------------------------------------
VDD_A        vdd_a                 0                     dc {vdd} ac 1
VCASCODE_A   vdd_a                 cascode_a             dc {cascode_offset}
XARRAY_A     vdd_a                 gate_a                cascode_a           array_a output_array
VARRAY_A     array_a               out_a                 dc 0
XREF_A       vdd_a                 vdd_a                 gate_a              cascode_a reference
XBIAS_A      gate_a                out_a                 nmos_bias
VLOAD_A      out_a                 load_a                dc 0
RLOAD_A      load_a                mid                   10k

* ----------------------------------------------------------------------------
* Variant b, reference with always-on source switch
* ----------------------------------------------------------------------------
VDD_B        vdd_b                 0                     dc {vdd} ac 1
VCASCODE_B   vdd_b                 cascode_b             dc {cascode_offset}
XARRAY_B     vdd_b                 gate_b                cascode_b           array_b output_array
VARRAY_B     array_b               out_b                 dc 0
XSWITCH_B    vdd_b                 reference_source_b    reference_switch
XREF_B       vdd_b                 reference_source_b    gate_b              cascode_b reference
XBIAS_B      gate_b                out_b                 nmos_bias
VLOAD_B      out_b                 load_b                dc 0
RLOAD_B      load_b                mid                   10k

* ----------------------------------------------------------------------------
* Study element only, ideal 24 uA feed into the gate line
* ----------------------------------------------------------------------------
* The NMOS feed of these two copies is parked on VDUMP, so only the ideal
* source loads the gate line while the sink stays the drawn one.
VDD_AI       vdd_ai                0                     dc {vdd} ac 1
VCASCODE_AI  vdd_ai                cascode_ai            dc {cascode_offset}
XARRAY_AI    vdd_ai                gate_ai               cascode_ai          array_ai output_array
VARRAY_AI    array_ai              out_ai                dc 0
XREF_AI      vdd_ai                vdd_ai                gate_ai             cascode_ai reference
IFEED_AI     gate_ai               0                     dc 24u
XBIAS_AI     dump                  out_ai                nmos_bias
VLOAD_AI     out_ai                load_ai               dc 0
RLOAD_AI     load_ai               mid                   10k

VDD_BI       vdd_bi                0                     dc {vdd} ac 1
VCASCODE_BI  vdd_bi                cascode_bi            dc {cascode_offset}
XARRAY_BI    vdd_bi                gate_bi               cascode_bi          array_bi output_array
VARRAY_BI    array_bi              out_bi                dc 0
XSWITCH_BI   vdd_bi                reference_source_bi   reference_switch
XREF_BI      vdd_bi                reference_source_bi   gate_bi             cascode_bi reference
IFEED_BI     gate_bi               0                     dc 24u
XBIAS_BI     dump                  out_bi                nmos_bias
VLOAD_BI     out_bi                load_bi               dc 0
RLOAD_BI     load_bi               mid                   10k

* ----------------------------------------------------------------------------
* Runs at 388 and 200 units
* ----------------------------------------------------------------------------
.control
set num_threads = 1
set variants = ( a b ai bi )

foreach count 388 200
  alterparam units = $count
  reset

  op
  foreach variant $variants
    let iarray = i(varray_{$variant}) * 1e6
    let drop   = (v(vdd_{$variant}) - v(xarray_{$variant}.source)) * 1e3
    let gmid   = @n.xarray_{$variant}.xmirror.nsg13_lv_pmos[gm] / @n.xarray_{$variant}.xmirror.nsg13_lv_pmos[ids]
    let vsd    = v(xarray_{$variant}.drain) - v(out_{$variant})
    echo "{$corner}.u{$count}.iarray_{$variant}_ua = $&iarray"
    echo "{$corner}.u{$count}.drop_{$variant}_mv = $&drop"
    echo "{$corner}.u{$count}.gmid_{$variant} = $&gmid"
    echo "{$corner}.u{$count}.cascode_vsd_{$variant} = $&vsd"
  end
  foreach variant b bi
    let reference_drop = (v(vdd_{$variant}) - v(reference_source_{$variant})) * 1e3
    echo "{$corner}.u{$count}.reference_drop_{$variant}_mv = $&reference_drop"
  end

  ac lin 1 100k 100k
  foreach variant $variants
    let gy = mag(i(vload_{$variant})) * 1e6
    echo "{$corner}.u{$count}.gy_{$variant}_uav = $&gy"
  end
end
.endc

.end
