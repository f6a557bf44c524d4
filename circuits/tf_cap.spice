* ----------------------------------------------------------------------------
* tf_cap.spice    timing capacitor with switched slow bank
* ----------------------------------------------------------------------------
.subckt tf_cap vc vss range

* Fixed units, fast speed
xfixed1  vc   vss cap_cmim w=23.45u l=23.45u   $ 0.825 pF unit, one draw each
xfixed2  vc   vss cap_cmim w=23.45u l=23.45u   $ 0.825 pF unit, one draw each
xfixed3  vc   vss cap_cmim w=23.45u l=23.45u   $ 0.825 pF unit, one draw each
xfixed4  vc   vss cap_cmim w=23.45u l=23.45u   $ 0.825 pF unit, one draw each

* Switched bank, added at slow speed
* The speeds differ by more than the capacitance ratio, because each period
* also holds the fixed time of the comparator decisions and the steering.
* Thirteen units and a fourteenth at 0.63 of the unit area centre the speed
* ratio near 4.0 on the extracted core. The odd unit is square, as the others,
* so that its perimeter share moves with process by almost the same amount.
xbank1   bank vss cap_cmim w=23.45u l=23.45u   $ 0.825 pF unit, one draw each
xbank2   bank vss cap_cmim w=23.45u l=23.45u   $ 0.825 pF unit, one draw each
xbank3   bank vss cap_cmim w=23.45u l=23.45u   $ 0.825 pF unit, one draw each
xbank4   bank vss cap_cmim w=23.45u l=23.45u   $ 0.825 pF unit, one draw each
xbank5   bank vss cap_cmim w=23.45u l=23.45u   $ 0.825 pF unit, one draw each
xbank6   bank vss cap_cmim w=23.45u l=23.45u   $ 0.825 pF unit, one draw each
xbank7   bank vss cap_cmim w=23.45u l=23.45u   $ 0.825 pF unit, one draw each
xbank8   bank vss cap_cmim w=23.45u l=23.45u   $ 0.825 pF unit, one draw each
xbank9   bank vss cap_cmim w=23.45u l=23.45u   $ 0.825 pF unit, one draw each
xbank10  bank vss cap_cmim w=23.45u l=23.45u   $ 0.825 pF unit, one draw each
xbank11  bank vss cap_cmim w=23.45u l=23.45u   $ 0.825 pF unit, one draw each
xbank12  bank vss cap_cmim w=23.45u l=23.45u   $ 0.825 pF unit, one draw each
xbank13  bank vss cap_cmim w=23.45u l=23.45u   $ 0.825 pF unit, one draw each
xbank14  bank vss cap_cmim w=18.65u l=18.65u   $ 0.52 pF, 0.63 of the unit

* Bank switch
* The switch sits on the top plates so that the Metal5 bottom plates of the
* bank stay on vss and their substrate capacitance never reaches vc. The
* shared middle diffusion of the two fingers faces vc to keep its load low.
xswitch  vc   range bank vss sg13_lv_nmos w=10u l=0.13u ng=2   $ 0.24 kohm at ss, 1.08 V, -40 C, vc = 0.30 V

.ends tf_cap
