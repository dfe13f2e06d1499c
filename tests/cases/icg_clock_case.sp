* A made-up netlist in the form of build/netlists/ICGx4_ASAP7_75t_R.sp for
* the test of tests/faults/icg_clock_length.py: two devices whose gates are
* on the CLK net and two that are not.
.subckt PM_ICGx4_ASAP7_75t_R%CLK vss 55 27 31 23 1
r1 55 27 10
r2 27 31 10
c1 23 vss 0.01f
.ends
.subckt ICGx4_ASAP7_75t_R VSS VDD ENA SE CLK GCLK
x_PM_ICGx4_ASAP7_75t_R%CLK vss CLK N_M4_g N_M19_g N_CLK_23 N_CLK_1 PM_ICGx4_ASAP7_75t_R%CLK
N4 N_M4_d N_M4_g N_M4_s VSS nmos_rvt L=2e-08 nfin=1 $X=0.341 $Y=0.027
N5 VSS N_M5_g N_M5_s VSS nmos_rvt L=2e-08 nfin=1 $X=0.395 $Y=0.027
N19 N_M19_d N_M19_g N_M19_s VDD pmos_rvt L=2e-08 nfin=3 $X=0.233 $Y=0.162
N20 N_M20_d N_M20_g N_M20_s VDD pmos_rvt L=2e-08 nfin=1 $X=0.287 $Y=0.216
.ends
