* model_hold: standby balance of one cell over temperature, with each device's mismatch terms moved
.include @header@
.include @netlist@
.include @root@/netlist/sram_cell4t.sp

VDD vdd 0 {vdd}

* standby: bit-line and word-line parked at VDD through 2 kOhm
RBL vdd bl 2k
RWL vdd wl 2k
Xcell bl wl vdd 0 sram_cell4t

* ST forced through 1 Ohm, so the sweep gives the net current that the devices drive into ST
VFORCE force 0 0
RFORCE force xcell.st 1

.csparam supply={vdd}
* nominal and one-sigma move of each device's delvto, factuo, w and l, as DEVICE_TERM and DEVICE_TERM_sigma
@mismatch@

.control
echo "supply = $&supply"

* Each term is moved by plus and minus one sigma, one at a time, and set back to its nominal value.
* w and l are those of the PSP instance inside the kit's subcircuit, which is where the kit's mismatch
* draws them, so the junction areas and perimeters keep their nominal values as in a mismatch sample.
foreach temperature @temperatures@
  option temp=$temperature
  dc VFORCE 0 $&supply 1m
  wrdata hold_{$temperature}_nominal i(VFORCE) v(xcell.stb)
  destroy all

  foreach term delvto factuo w l
    foreach sign 1 -1
      let moved = const.ma_{$term} + $sign * const.ma_{$term}_sigma
      alter @n.xcell.xma.nsg13_lv_pmos[$term] = $&moved
      dc VFORCE 0 $&supply 1m
      wrdata hold_{$temperature}_ma_{$term}_{$sign} i(VFORCE) v(xcell.stb)
      destroy all
    end
    let nominal = const.ma_{$term}
    alter @n.xcell.xma.nsg13_lv_pmos[$term] = $&nominal
  end

  foreach term delvto factuo w l
    foreach sign 1 -1
      let moved = const.md_{$term} + $sign * const.md_{$term}_sigma
      alter @n.xcell.xmd.nsg13_hv_nmos[$term] = $&moved
      dc VFORCE 0 $&supply 1m
      wrdata hold_{$temperature}_md_{$term}_{$sign} i(VFORCE) v(xcell.stb)
      destroy all
    end
    let nominal = const.md_{$term}
    alter @n.xcell.xmd.nsg13_hv_nmos[$term] = $&nominal
  end

  foreach term delvto factuo w l
    foreach sign 1 -1
      let moved = const.mp_{$term} + $sign * const.mp_{$term}_sigma
      alter @n.xcell.xmp.nsg13_lv_pmos[$term] = $&moved
      dc VFORCE 0 $&supply 1m
      wrdata hold_{$temperature}_mp_{$term}_{$sign} i(VFORCE) v(xcell.stb)
      destroy all
    end
    let nominal = const.mp_{$term}
    alter @n.xcell.xmp.nsg13_lv_pmos[$term] = $&nominal
  end

  foreach term delvto factuo w l
    foreach sign 1 -1
      let moved = const.mn_{$term} + $sign * const.mn_{$term}_sigma
      alter @n.xcell.xmn.nsg13_lv_nmos[$term] = $&moved
      dc VFORCE 0 $&supply 1m
      wrdata hold_{$temperature}_mn_{$term}_{$sign} i(VFORCE) v(xcell.stb)
      destroy all
    end
    let nominal = const.mn_{$term}
    alter @n.xcell.xmn.nsg13_lv_nmos[$term] = $&nominal
  end
end
.endc
.end
