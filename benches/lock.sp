ilitra locked at fin after trim
.include ilitra_bench.inc

.control
save v(clk0_p) v(clk0_n) v(clk120_p) v(clk120_n) v(clk240_p) v(clk240_n) v(sup) i(vsup)
.include trim_search.inc
reset
* block supply currents from the devices through which each block draws from vdd
* The extracted macro names these devices after the schematic (xbias.xp1 is xxbias_xp1). A probe
* of a device that is not there reads zero without an error, so a zero branch is not printed.
* A reset drops device vectors from the save list, so the whole list is given again here.
save v(clk0_p) v(clk0_n) v(clk120_p) v(clk120_n) v(clk240_p) v(clk240_n) v(sup) i(vsup)
save @n.xdut.xxbias_xp1.nsg13_lv_pmos[ids] @n.xdut.xxbias_xp2.nsg13_lv_pmos[ids] @n.xdut.xxbias_xpgn.nsg13_lv_pmos[ids] @n.xdut.xxbias_xpgp.nsg13_lv_pmos[ids] @n.xdut.xxbias_xpt1.nsg13_lv_pmos[ids] @n.xdut.xxbias_xpt2.nsg13_lv_pmos[ids]
save @n.xdut.xxbias_xpt3.nsg13_lv_pmos[ids] @n.xdut.xxbias_xpr2.nsg13_lv_pmos[ids] @n.xdut.xxbias_xpsu.nsg13_lv_pmos[ids] @n.xdut.xxbias_xkick2.nsg13_lv_pmos[ids] @n.xdut.xxbias_xvmid_xshunt.nsg13_lv_pmos[ids]
save @n.xdut.xxbias_xvmid_xcascode.nsg13_lv_nmos[ids] @n.xdut.xxbias_xvmid_xdivon.nsg13_lv_nmos[ids] @n.xdut.xxbias_xvmid_xrefon.nsg13_lv_pmos[ids] @n.xdut.xxbuf0_xmtail1.nsg13_lv_nmos[ids] @n.xdut.xxbuf0_xmtail2.nsg13_lv_nmos[ids] @n.xdut.xxbuf120_xmtail1.nsg13_lv_nmos[ids]
save @n.xdut.xxbuf120_xmtail2.nsg13_lv_nmos[ids] @n.xdut.xxbuf240_xmtail1.nsg13_lv_nmos[ids] @n.xdut.xxbuf240_xmtail2.nsg13_lv_nmos[ids]
save @n.xdut.xxbuf0_xst.nsg13_lv_nmos[ids] @n.xdut.xxbuf120_xst.nsg13_lv_nmos[ids] @n.xdut.xxbuf240_xst.nsg13_lv_nmos[ids]
tran 1p 13n 7n 2p
wrdata lock_run.txt v(clk0_p) v(clk0_n) v(clk120_p) v(clk120_n) v(clk240_p) v(clk240_n)
let supply_power = -i(vsup)*v(sup)
meas tran power_w avg supply_power from=7n to=13n
let power_mw = power_w*1e3
echo "power_mw = $&power_mw"
meas tran supply_a avg i(vsup) from=7n to=13n
let i_total_ma = -supply_a*1e3
echo "i_total_ma = $&i_total_ma"
let i_bias = @n.xdut.xxbias_xp1.nsg13_lv_pmos[ids] + @n.xdut.xxbias_xp2.nsg13_lv_pmos[ids] + @n.xdut.xxbias_xpgn.nsg13_lv_pmos[ids] + @n.xdut.xxbias_xpgp.nsg13_lv_pmos[ids] + @n.xdut.xxbias_xpt1.nsg13_lv_pmos[ids] + @n.xdut.xxbias_xpt2.nsg13_lv_pmos[ids] + @n.xdut.xxbias_xpt3.nsg13_lv_pmos[ids] + @n.xdut.xxbias_xpr2.nsg13_lv_pmos[ids] + @n.xdut.xxbias_xpsu.nsg13_lv_pmos[ids] + @n.xdut.xxbias_xkick2.nsg13_lv_pmos[ids]
meas tran i_bias_a avg i_bias from=7n to=13n
let i_bias_ma = i_bias_a*1e3
if abs(i_bias_ma) > 1e-6
  echo "i_bias_ma = $&i_bias_ma"
end
let i_vmid = @n.xdut.xxbias_xvmid_xshunt.nsg13_lv_pmos[ids] + @n.xdut.xxbias_xvmid_xcascode.nsg13_lv_nmos[ids] + @n.xdut.xxbias_xvmid_xdivon.nsg13_lv_nmos[ids] + @n.xdut.xxbias_xvmid_xrefon.nsg13_lv_pmos[ids]
meas tran i_vmid_a avg i_vmid from=7n to=13n
let i_vmid_ma = i_vmid_a*1e3
if abs(i_vmid_ma) > 1e-6
  echo "i_vmid_ma = $&i_vmid_ma"
end
let i_buf0 = @n.xdut.xxbuf0_xmtail1.nsg13_lv_nmos[ids] + @n.xdut.xxbuf0_xmtail2.nsg13_lv_nmos[ids] + @n.xdut.xxbuf0_xst.nsg13_lv_nmos[ids]
meas tran i_buf0_a avg i_buf0 from=7n to=13n
let i_buf0_ma = i_buf0_a*1e3
if abs(i_buf0_ma) > 1e-6
  echo "i_buf0_ma = $&i_buf0_ma"
end
let i_buf120 = @n.xdut.xxbuf120_xmtail1.nsg13_lv_nmos[ids] + @n.xdut.xxbuf120_xmtail2.nsg13_lv_nmos[ids] + @n.xdut.xxbuf120_xst.nsg13_lv_nmos[ids]
meas tran i_buf120_a avg i_buf120 from=7n to=13n
let i_buf120_ma = i_buf120_a*1e3
if abs(i_buf120_ma) > 1e-6
  echo "i_buf120_ma = $&i_buf120_ma"
end
let i_buf240 = @n.xdut.xxbuf240_xmtail1.nsg13_lv_nmos[ids] + @n.xdut.xxbuf240_xmtail2.nsg13_lv_nmos[ids] + @n.xdut.xxbuf240_xst.nsg13_lv_nmos[ids]
meas tran i_buf240_a avg i_buf240 from=7n to=13n
let i_buf240_ma = i_buf240_a*1e3
if abs(i_buf240_ma) > 1e-6
  echo "i_buf240_ma = $&i_buf240_ma"
end
let i_core_ma = i_total_ma - i_bias_ma - i_vmid_ma - i_buf0_ma - i_buf120_ma - i_buf240_ma
echo "i_core_ma = $&i_core_ma"
echo "trim_code = $&trim_code"
.endc
