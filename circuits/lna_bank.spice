* lna_bank: 3-bit switched capacitor bank on the tank

* The gate cap to vdd holds the switch gate at RF ground. Without it the off
* switch's gate-drain cap works into the 1 kohm pin drive, and the off branch Q falls from about 220 to 9.
.subckt lna_bank_unit tank gate vdd
xcap tank bottom cap_cmim w=7.25u l=7.25u    $ 80 fF, 48 fF of tuning a unit after the 52 fF off switch
xswitch bottom gate vdd vdd sg13_lv_pmos w=88u l=0.13u ng=8    $ 23 ohm on, for an on branch Q of 35
xgate gate vdd cap_cmim w=16u l=16u    $ 0.39 pF, 170 ohm at 2.45 GHz against the 1 kohm pin drive
.ends lna_bank_unit

.subckt lna_bank tank t0 t1 t2 vdd
xfixed tank vdd cap_cmim w=21.52u l=21.52u    $ 0.70 pF, puts 2.45 GHz midway between codes 3 and 4 with the core extracted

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
