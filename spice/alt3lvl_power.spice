* ----------------------------------------------------------------------------
* alt3lvl_power.spice  power stage: switches, drivers, shifters, precharge
* ----------------------------------------------------------------------------

.subckt alt3lvl_power VBAT VSS VDD TOP BOT LX VOUT G0C G1C G2C G3C DAMPC PREC ZERO

Xsw  VBAT VSS VDD TOP BOT LX VOUT g0 g1 g2 g3 dn dp alt3lvl_switches
Xdrv VBAT VSS VDD TOP BOT vbm LX G0C G1C G2C G3C DAMPC ZERO
+    r0 r1 r2 f0 f1 f2 g0 g1 g2 g3 dn dp alt3lvl_drivers

* level shifters
Xls0 VDD VSS r0   VBAT vbm f0    f0b    alt3lvl_lvlshift
Xls1 VDD VSS r1   TOP  BOT f1    f1b    alt3lvl_lvlshift
Xls2 VDD VSS r2   TOP  BOT f2    f2b    alt3lvl_lvlshift
Xlsp VDD VSS PREC VBAT VSS pre_h pre_hb alt3lvl_lvlshift

Xpre VBAT VSS TOP pre_hb pre_h alt3lvl_precharge

.ends alt3lvl_power
