sram_wdrv bench: write a zero and a one against a cell, precharge restore, tristate leakage
.include netlist/sram_wdrv.sp
.include netlist/sram_precharge.sp
.option method=gear reltol=1e-4

* supplies
Vsupply vdd 0 'vdd'

* controls through kit buffers with 100 ps edges
* Two write cycles of 16 ns: PCH_B high 2 to 14 ns, WRE high 2 to 12 ns, DIN low in the first and high in the second.
Vpch pch_src 0 pulse(0 'vdd' 2n 100p 100p 11.9n 16n)
Vwre wre_src 0 pulse(0 'vdd' 2n 100p 100p 9.9n 16n)
Vdin din_src 0 pwl(0 0 15n 0 15.1n 'vdd')
Xbuf_pch pch_b pch_src vdd 0 sg13g2_buf_2
Xbuf_wre wre wre_src vdd 0 sg13g2_buf_2
Xbuf_din din din_src vdd 0 sg13g2_buf_1

* bit-line with precharge, driver and one access device
* The access device has its gate at VSS and a 1 fF storage node, as a selected cell being written.
Xpre bl pch_b vdd sram_precharge
Xwire_bl bl 0 cparasitic c=25f
Xdrv din wre bl vdd vdd vdd 0 sram_wdrv
Xaccess storage 0 bl vdd sg13_lv_pmos w=0.35u l=0.13u
Xstorage storage 0 cparasitic c=1f

* tristate leakage
* Disabled drivers with BL held by sources: DIN low with BL at VDD leaks down and loses a one, DIN high with BL 0.3 V low leaks up and loses a zero.
Vleak_low leak_low_src 0 0
Vleak_high leak_high_src 0 'vdd'
Vhold_one bl_one 0 'vdd'
Vhold_zero bl_zero 0 'vdd-0.3'
Xleak_down leak_low_src 0 bl_one vdd vdd vdd 0 sram_wdrv
Xleak_up leak_high_src 0 bl_zero vdd vdd vdd 0 sram_wdrv

.tran 5p 32n
.save v(bl) v(storage) v(wre) v(pch_b) i(vhold_one) i(vhold_zero)
.csparam vsup='vdd'

.control
run
let half = vsup/2

* write a zero
meas tran t_wre when v(wre)=half rise=1
meas tran t_low when v(bl)=0.05 fall=1
let t_fall_ns = 1e9*(t_low - t_wre)
meas tran bl_zero find v(bl) at=11.9n
let bl_zero_mv = 1000*bl_zero
meas tran storage_zero find v(storage) at=11.9n
let storage_zero_mv = 1000*storage_zero

* precharge restore
meas tran t_pch when v(pch_b)=half fall=1
meas tran t_high when v(bl)='vsup-0.01' rise=1
let t_restore_ns = 1e9*(t_high - t_pch)

* write a one
meas tran bl_min_one min v(bl) from=18n to=28n
let bl_dip_one_mv = 1000*(vsup - bl_min_one)
meas tran storage_one find v(storage) at=27.9n
let storage_one_mv = 1000*storage_one

* leakage of a disabled driver, positive when it moves BL away from its level
meas tran i_down avg i(vhold_one) from=30n to=32n
meas tran i_up avg i(vhold_zero) from=30n to=32n
let i_leak_na = -1e9*i_down
let i_leak_up_na = 1e9*i_up

print t_fall_ns bl_zero_mv storage_zero_mv t_restore_ns bl_dip_one_mv storage_one_mv i_leak_na i_leak_up_na
.endc
.end
