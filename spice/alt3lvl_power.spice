* ----------------------------------------------------------------------------
* alt3lvl_power.spice  power stage: switches, drivers, shifters, precharge
* ----------------------------------------------------------------------------

.subckt alt3lvl_power VBAT VSS VDD TOP BOT LX VOUT G0C G1C G2C G3C DAMPC PREU PRED ZERO LOST

Xsw  VBAT VSS VDD TOP BOT LX VOUT g0 g1 g2 g3 dn dp alt3lvl_switches
Xdrv VBAT VSS VDD TOP BOT vbm LX G0C G1C G2C G3C DAMPC ZERO
+    r0 r1 r2 f0 f1 f2 g0 g1 g2 g3 dn dp alt3lvl_drivers

* level shifters, all off while VDD is absent
Xls0 VDD VSS r0   VBAT vbm f0    f0b    LOST alt3lvl_lvlshift
Xls1 VDD VSS r1   TOP  BOT f1    f1b    LOST alt3lvl_lvlshift
Xls2 VDD VSS r2   TOP  BOT f2    f2b    LOST alt3lvl_lvlshift
Xlsu VDD VSS PREU VBAT VSS preu_h preu_hb LOST alt3lvl_lvlshift
Xlsd VDD VSS PRED VBAT VSS pred_h pred_hb LOST alt3lvl_lvlshift

* precharge legs, each on its own command
Xpre VBAT VSS VDD TOP BOT preu_hb pred_h LOST alt3lvl_precharge

.ends alt3lvl_power
