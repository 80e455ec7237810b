start-up of the drive rail and VCMI from a supply ramp at the corner's supply and at both supply ends
* each copy ramps its supply and IBIAS over 5 us; the four chains sit idle on the rail with their
* inputs low, the bridge and the chopper behind them
.subckt copy VDD VDRV VCMI RAIL_SUPPLY CHAINS
ibias VDD ibias pwl(0 0 5u 5u)
xbias VDD 0 ibias VDD VDD vcm2 bias
xrail RAIL_SUPPLY 0 ibias VDRV VCMI rail
rdrv 0 drv 1k
rdrv_b 0 drv_b 1k
rref 0 ref 1k
rref_b 0 ref_b 1k
xdrive_p VDD 0 CHAINS drv drv_o drive
xdrive_n VDD 0 CHAINS drv_b drvb_o drive
xref_p VDD 0 CHAINS ref ref_o drive
xref_n VDD 0 CHAINS ref_b refb_o drive
xbridge drv_o drvb_o VCMI cp_p cp_n bridge
xchopper VDD 0 cp_p cp_n VCMI VCMI ref_o refb_o chopper
cw_vdrv VDRV 0 200f
cw_vcmi VCMI 0 50f
.ends copy

vdd_low vdd_low 0 pwl(0 0 5u 1.62)
* the rail's own current is its supply's less what it gives the chains, whose idle output
* devices leak at ff, 125 C
vrail_low vdd_low supply_low 0
vchains_low vdrv_low chains_low 0
xlow vdd_low vdrv_low vcmi_low supply_low chains_low copy
vdd_high vdd_high 0 pwl(0 0 5u 1.98)
vrail_high vdd_high supply_high 0
vchains_high vdrv_high chains_high 0
xhigh vdd_high vdrv_high vcmi_high supply_high chains_high copy
vdd_corner vdd_corner 0 pwl(0 0 5u {vdd})
vrail_corner vdd_corner supply_corner 0
vchains_corner vdrv_corner chains_corner 0
xcorner vdd_corner vdrv_corner vcmi_corner supply_corner chains_corner copy

.control
save v(vdrv_low) v(vcmi_low) v(vdrv_high) v(vcmi_high) v(vdrv_corner) v(vcmi_corner)
+ i(vrail_low) i(vrail_high) i(vrail_corner) i(vchains_low) i(vchains_high) i(vchains_corner)
tran 10n 100u 0 50n
meas tran final_vdrv_low avg v(vdrv_low) from=95u to=100u
meas tran final_vdrv_high avg v(vdrv_high) from=95u to=100u
meas tran final_vcmi_low avg v(vcmi_low) from=95u to=100u
meas tran final_vcmi_high avg v(vcmi_high) from=95u to=100u
meas tran current_low avg i(vrail_low) from=90u to=100u
meas tran current_high avg i(vrail_high) from=90u to=100u
meas tran chains_low avg i(vchains_low) from=90u to=100u
meas tran chains_high avg i(vchains_high) from=90u to=100u
meas tran final_vdrv_corner avg v(vdrv_corner) from=95u to=100u
meas tran final_vcmi_corner avg v(vcmi_corner) from=95u to=100u
meas tran current_corner avg i(vrail_corner) from=90u to=100u
meas tran chains_corner avg i(vchains_corner) from=90u to=100u

* start-up ends when the later of each copy's rail and VCMI first reaches 99 % of its final value
let rail_band_low = 0.99 * final_vdrv_low
let rail_band_high = 0.99 * final_vdrv_high
let mid_band_low = 0.99 * final_vcmi_low
let mid_band_high = 0.99 * final_vcmi_high
meas tran rail_time_low when v(vdrv_low)=$&rail_band_low rise=1
meas tran rail_time_high when v(vdrv_high)=$&rail_band_high rise=1
meas tran mid_time_low when v(vcmi_low)=$&mid_band_low rise=1
meas tran mid_time_high when v(vcmi_high)=$&mid_band_high rise=1
let rail_band_corner = 0.99 * final_vdrv_corner
let mid_band_corner = 0.99 * final_vcmi_corner
meas tran rail_time_corner when v(vdrv_corner)=$&rail_band_corner rise=1
meas tran mid_time_corner when v(vcmi_corner)=$&mid_band_corner rise=1
let ends = max(max(rail_time_low, rail_time_high), max(mid_time_low, mid_time_high))
let startup = (max(ends, max(rail_time_corner, mid_time_corner)) - 5e-6) * 1e6
let current = max(max(current_low - chains_low, current_high - chains_high), current_corner - chains_corner) * 1e6
let leakage = max(max(chains_low, chains_high), chains_corner) * 1e6
let line = abs(final_vdrv_high - final_vdrv_low) * 1000
let vcmi_line = abs(final_vcmi_high - final_vcmi_low) * 1000
echo "startup_us = $&startup"
echo "rail_current_ua = $&current"
echo "chain_leakage_ua = $&leakage"
echo "vdrv_1v62_v = $&final_vdrv_low"
echo "vdrv_1v98_v = $&final_vdrv_high"
echo "vcmi_1v62_v = $&final_vcmi_low"
echo "vcmi_1v98_v = $&final_vcmi_high"
echo "vdrv_line_mv = $&line"
echo "vcmi_line_mv = $&vcmi_line"
if (final_vdrv_low < 0.9) | (final_vdrv_high < 0.9) | (final_vdrv_corner < 0.9)
  echo "error: the rail did not start"
  quit 1
end
if startup > 40
  echo "error: the rail did not settle within 40 us of the ramp"
  quit 1
end
.endc
.end
