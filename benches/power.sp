* SUTEL channel supply power at mid-scale
.include ../spice/sutel_channel.spice
.include channel_sources.inc

* mid-scale, 50 mV across the shunt
ISHUNT inn inp 5m

.option reltol=1e-3 trtol=1 klu
.save v(vdd) v(vref_source) v(vrefh_source) v(clk_source) i(vdd) i(vrefs) i(vrefhs) i(vclk) v(d0) v(d1) v(d2) v(d3)
.tran 1n 11.25u 0 20n

.control
run

* power delivered by each source over ten whole clock periods
let supply_power = -v(vdd) * i(vdd)
let reference_power = -v(vref_source) * i(vrefs) - v(vrefh_source) * i(vrefhs)
let clock_power = -v(clk_source) * i(vclk)
meas tran supply_w avg supply_power from=1.2u to=11.2u
meas tran reference_w avg reference_power from=1.2u to=11.2u
meas tran clock_w avg clock_power from=1.2u to=11.2u
meas tran last_code_bit3 find v(d3) at=10.7u
let total = (supply_w + reference_w + clock_w) * 1e6
let supply_uw = supply_w * 1e6
let reference_uw = reference_w * 1e6
let clock_uw = clock_w * 1e6
echo "total_uw = $&total"
echo "supply_uw = $&supply_uw"
echo "reference_uw = $&reference_uw"
echo "clock_uw = $&clock_uw"
.endc
.end
