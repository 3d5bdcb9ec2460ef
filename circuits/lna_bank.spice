* lna_bank: 3-bit switched capacitor bank on the tank

* The gate cap to vdd holds the switch gate at RF ground. Without it the off
* switch's gate-drain cap works into the 1 kohm pin drive, and the off branch Q falls from about 220 to 9.
.subckt lna_bank_unit tank gate vdd
xcap tank bottom cap_cmim w=12.25u l=12.25u    $ 0.23 pF, 2.9 times the 3 nH tank's unit, about 40 MHz a code with the 1.2 nH coil
xswitch bottom gate vdd vdd sg13_lv_pmos w=264u l=0.13u ng=24    $ about 8 ohm on, the same on branch Q as the plate grew
xgate gate vdd cap_cmim w=27u l=27u    $ 1.1 pF, grown with the switch's gate-drain capacitance
.ends lna_bank_unit

.subckt lna_bank tank t0 t1 t2 vdd
xfixed tank vdd cap_cmim w=36.66u l=36.66u    $ 2.0 pF, puts 2.45 GHz midway between codes 3 and 4

* weight 1
xunit0 tank t0 vdd lna_bank_unit

* weight 2
xunit1a tank t1 vdd lna_bank_unit
xunit1b tank t1 vdd lna_bank_unit

* weight 4
xunit2a tank t2 vdd lna_bank_unit
xunit2b tank t2 vdd lna_bank_unit
xunit2c tank t2 vdd lna_bank_unit
xunit2d tank t2 vdd lna_bank_unit
.ends lna_bank
