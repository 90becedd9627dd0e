* nep-monitor-adc test-charge injector

.subckt injector vdd vss sum tpin vrefn inj

* Cinj 250.1 fF: 12.86 x 12.86 um, 248.07 fF of area and 2.06 fF of perimeter at typical
xcinj sum plate cap_cmim w=12.86u l=12.86u

* control buffer
xn1 inj_b inj vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1 inj_b inj vdd vdd sg13_lv_pmos w=1u l=0.13u
xn2 inj_d inj_b vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2 inj_d inj_b vdd vdd sg13_lv_pmos w=1u l=0.13u

* Drive the plate through long, narrow devices so that the 250 fC step reaches SUM over
* a few ns rather than as one sharp kick into the integrator.
* about 17 kohm on: a 9 ns fall (10 to 90%), settled to 10 uV within 50 ns
xpt plate inj_d tpin vdd sg13_lv_pmos w=0.6u l=1u
xnr plate inj_d vrefn vss sg13_lv_nmos w=0.3u l=1u

* No estimated wire loads: the cell is drawn (scripts/draw_core.py, draw_injector), this file is its
* LVS schematic, and every bench simulates its extraction.
.ends injector
