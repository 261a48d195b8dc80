* the switched conductances below follow their control linearly from 0.3 V to 1.5 V,
* so they turn on and off with the control's own edge instead of in one time step

* dq pin: 1 pF, 60 Ohm odt to vtt while odt is high, 34 Ohm driver while en is high
* drive is a control input and draws no current, the pull-up and pull-down halves
* share the 34 Ohm in proportion to v(drive) / v(vddq) and take their current from vddq
.subckt dram_dq pin drive en odt vtt vddq
cpin pin 0 1p
bodt pin vtt i = min(max((v(odt) - 0.3) / 1.2, 0), 1) * (v(pin) - v(vtt)) / 60
bpu vddq pin i = min(max((v(en) - 0.3) / 1.2, 0), 1)
+ * min(max(v(drive) / max(v(vddq), 0.1), 0), 1) * (v(vddq) - v(pin)) / 34
bpd pin 0 i = min(max((v(en) - 0.3) / 1.2, 0), 1)
+ * (1 - min(max(v(drive) / max(v(vddq), 0.1), 0), 1)) * v(pin) / 34
.ends

* strobe pair, terminated like dq
.subckt dram_dqs pin pinb drive driveb en odt vtt vddq
xtrue pin drive en odt vtt vddq dram_dq
xcomp pinb driveb en odt vtt vddq dram_dq
.ends
