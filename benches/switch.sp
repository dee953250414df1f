* Header switch droop at 100 uA, on-resistance and off-state leakage

* The limit on leakage_off_nw is 5% of the leakage of the load that the switch
* gates, so that the switch gives back at most a twentieth of what gating saves.
* The load is the ripple block's twelve adders, four of each first-release kind,
* each in its worst input state in the Liberty. That is 4 x (0.0164 + 0.0283 +
* 0.3368) = 1.53 nW at tt and 11.2 nW at ss, so the tt figure sets the limit,
* the max of the header_leakage row in signoff/sumplace.toml.

.param load=100u
.csparam supply={vdd}
.csparam load_current={load}

* Switch on, carrying the load
vpwr_on vpwr_on 0 {vdd}
vsleep_on sleep_on 0 0
xon sleep_on 0 0 vpwr_on vpwr_on vvpwr_on sumplace__header_1
iload vvpwr_on 0 {load}

* Switch off, rail held at VGND
* VVPWR is held at VGND, where a discharged gated load leaves it. Left floating
* it charges to VPWR, and the switch then shows almost no leakage.
vpwr_off vpwr_off 0 {vdd}
vsleep_off sleep_off 0 {vdd}
xoff sleep_off 0 0 vpwr_off vpwr_off vvpwr_off sumplace__header_1
vheld vvpwr_off 0 0

* Lower gmin to 1 fS for the leakage figure. At the default 1 pS each
* reverse-biased drain junction passes about 1.8 pA through gmin, which is
* more in all than the switch itself leaks.
.option gmin=1e-15

.control
set num_threads=1

* Droop and leakage
op
let droop_mv = (supply - v(vvpwr_on)) * 1e3
let droop_pct = (supply - v(vvpwr_on)) / supply * 100
let leakage_off_nw = -i(vpwr_off) * supply * 1e9
echo "droop_mv = $&droop_mv"
echo "droop_pct = $&droop_pct"
echo "leakage_off_nw = $&leakage_off_nw"

* Slope of VVPWR over 90 to 110 uA
dc iload 90u 110u 5u
meas dc rail_low find v(vvpwr_on) at=90u
meas dc rail_high find v(vvpwr_on) at=110u
let on_resistance_ohm = (rail_low - rail_high) / 20u
let droop_from_resistance_mv = on_resistance_ohm * load_current * 1e3
echo "on_resistance_ohm = $&on_resistance_ohm"
echo "droop_from_resistance_mv = $&droop_from_resistance_mv"
.endc
.end
