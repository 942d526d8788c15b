* model_hold: standby balance of one cell over temperature, with each device's threshold moved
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
.csparam shift_ma=@shift_ma@
.csparam shift_md=@shift_md@
.csparam shift_mp=@shift_mp@
.csparam shift_mn=@shift_mn@

.control
echo "supply = $&supply"

* Each threshold is moved by plus and minus one sigma of its own mismatch, one device at a time.
foreach temperature @temperatures@
  option temp=$temperature
  dc VFORCE 0 $&supply 1m
  wrdata hold_{$temperature}_nominal i(VFORCE) v(xcell.stb)
  destroy all

  foreach sign 1 -1
    let shift = $sign * const.shift_ma
    alter @n.xcell.xma.nsg13_lv_pmos[delvto] = $&shift
    dc VFORCE 0 $&supply 1m
    wrdata hold_{$temperature}_ma_{$sign} i(VFORCE) v(xcell.stb)
    destroy all
  end
  alter @n.xcell.xma.nsg13_lv_pmos[delvto] = 0

  foreach sign 1 -1
    let shift = $sign * const.shift_md
    alter @n.xcell.xmd.nsg13_hv_nmos[delvto] = $&shift
    dc VFORCE 0 $&supply 1m
    wrdata hold_{$temperature}_md_{$sign} i(VFORCE) v(xcell.stb)
    destroy all
  end
  alter @n.xcell.xmd.nsg13_hv_nmos[delvto] = 0

  foreach sign 1 -1
    let shift = $sign * const.shift_mp
    alter @n.xcell.xmp.nsg13_lv_pmos[delvto] = $&shift
    dc VFORCE 0 $&supply 1m
    wrdata hold_{$temperature}_mp_{$sign} i(VFORCE) v(xcell.stb)
    destroy all
  end
  alter @n.xcell.xmp.nsg13_lv_pmos[delvto] = 0

  foreach sign 1 -1
    let shift = $sign * const.shift_mn
    alter @n.xcell.xmn.nsg13_lv_nmos[delvto] = $&shift
    dc VFORCE 0 $&supply 1m
    wrdata hold_{$temperature}_mn_{$sign} i(VFORCE) v(xcell.stb)
    destroy all
  end
  alter @n.xcell.xmn.nsg13_lv_nmos[delvto] = 0
end
.endc
.end
