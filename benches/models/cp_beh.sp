* Behavioural charge pump: iref x (8 + icp), soft compliance limits near the rails
* iref sinks into a 0.7 V source that stands in for the reference diode and senses the current.
.subckt cp_beh vdd vss up upb dn dnb icp3 icp2 icp1 icp0 iref vcp
vsense iref vss 0.7
bcode code 0 v = 8 + 8 * (v(icp3, vss) > 0.9) + 4 * (v(icp2, vss) > 0.9) + 2 * (v(icp1, vss) > 0.9) + (v(icp0, vss) > 0.9)
bpump vss vcp i = i(vsense) * v(code)
+ * (tanh((v(vdd, vcp) - 0.1) / 0.1) / (1 + exp(-30 * (v(up, vss) - 0.9)))
+ - tanh((v(vcp, vss) - 0.1) / 0.1) / (1 + exp(-30 * (v(dn, vss) - 0.9))))
.ends cp_beh
