*=============================================================================
* duras_detector.spice    Decision-time detector with trimmed delay
*=============================================================================

*-----------------------------------------------------------------------------
* Load unit
*-----------------------------------------------------------------------------
* A selected unit holds its plate at vdda and loads the ramp. The bottom
* plate faces the ramp, because the kit's top-plate resistor, repeated on
* one node dozens of times, stalls ngspice.
.subckt duras_detector_unit ramp plate select vdda
Xswitch     plate     select   vdda      vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u        $ a few ps against the unit
Xload       plate     ramp     cap_cmim w=1.15u l=1.14u                                                                $ smallest MIM that rule MIM.f allows
.ends duras_detector_unit

.subckt duras_detector latp latn clki idly dly0 dly1 dly2 dly3 dly4 dly5 slow vdda vss

*-----------------------------------------------------------------------------
* Starving bias
*-----------------------------------------------------------------------------
* The starving device is 0.5u fingers of the diode at the same length, so
* the 4 uA mirrors by finger count.
Xdiode      idly      idly     vss       vss  sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u           $ one finger of the starving device

*-----------------------------------------------------------------------------
* Ramp
*-----------------------------------------------------------------------------
Xramp_p     ramp      clki     vdda      vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ recharges the full load within the low phase
Xramp_n     ramp      clki     ramp_tail vss  sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u            $ switch, well above the starved current
Xramp_tail  ramp_tail idly     vss       vss  sg13_lv_nmos w=47.5u l=0.5u ng=95 as=9.2p ad=9.1p ps=85u pd=83u          $ 95 fingers, 380 uA, sets the step

* select drivers and plate followers
* The units of one bit share a plate, in groups of eight at most for the
* same reason as the bottom plates. A deselected plate follows the ramp
* through its PMOS, so it carries no charge from one cycle to the next and
* the operating point is defined. Every driver and follower has one unit
* finger per load unit, so each bit's lines couple to it as its units add up.
Xselect0_p  select0   dly0     vdda      vdda sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xselect0_n  select0   dly0     vss       vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtie0_p     tie0      select0  vdda      vdda sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xtie0_n     tie0      select0  vss       vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xfollow0    plate0    tie0     ramp      vdda sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xselect1_p  select1   dly1     vdda      vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
Xselect1_n  select1   dly1     vss       vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
Xtie1_p     tie1      select1  vdda      vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
Xtie1_n     tie1      select1  vss       vss  sg13_lv_nmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
Xfollow1    plate1    tie1     ramp      vdda sg13_lv_pmos w=0.3u l=0.13u ng=2 as=0.102p ad=0.102p ps=1.96u pd=1.96u
Xselect2_p  select2   dly2     vdda      vdda sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
Xselect2_n  select2   dly2     vss       vss  sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
Xtie2_p     tie2      select2  vdda      vdda sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
Xtie2_n     tie2      select2  vss       vss  sg13_lv_nmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
Xfollow2    plate2    tie2     ramp      vdda sg13_lv_pmos w=0.6u l=0.13u ng=4 as=0.204p ad=0.204p ps=3.92u pd=3.92u
Xselect3_p  select3   dly3     vdda      vdda sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
Xselect3_n  select3   dly3     vss       vss  sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
Xtie3_p     tie3      select3  vdda      vdda sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
Xtie3_n     tie3      select3  vss       vss  sg13_lv_nmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
Xfollow3    plate3    tie3     ramp      vdda sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
Xselect4_p  select4   dly4     vdda      vdda sg13_lv_pmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
Xselect4_n  select4   dly4     vss       vss  sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
Xtie4_p     tie4      select4  vdda      vdda sg13_lv_pmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
Xtie4_n     tie4      select4  vss       vss  sg13_lv_nmos w=2.4u l=0.13u ng=16 as=0.816p ad=0.816p ps=15.68u pd=15.68u
Xfollow4a   plate4a   tie4     ramp      vdda sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
Xfollow4b   plate4b   tie4     ramp      vdda sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
Xselect5_p  select5   dly5     vdda      vdda sg13_lv_pmos w=4.8u l=0.13u ng=32 as=1.632p ad=1.632p ps=31.36u pd=31.36u
Xselect5_n  select5   dly5     vss       vss  sg13_lv_nmos w=4.8u l=0.13u ng=32 as=1.632p ad=1.632p ps=31.36u pd=31.36u
Xtie5_p     tie5      select5  vdda      vdda sg13_lv_pmos w=4.8u l=0.13u ng=32 as=1.632p ad=1.632p ps=31.36u pd=31.36u
Xtie5_n     tie5      select5  vss       vss  sg13_lv_nmos w=4.8u l=0.13u ng=32 as=1.632p ad=1.632p ps=31.36u pd=31.36u
Xfollow5a   plate5a   tie5     ramp      vdda sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
Xfollow5b   plate5b   tie5     ramp      vdda sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
Xfollow5c   plate5c   tie5     ramp      vdda sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u
Xfollow5d   plate5d   tie5     ramp      vdda sg13_lv_pmos w=1.2u l=0.13u ng=8 as=0.408p ad=0.408p ps=7.84u pd=7.84u

* code loads, 2^k units for bit k
Xbit0     ramp plate0  select0 vdda duras_detector_unit
Xbit1_1   ramp plate1  select1 vdda duras_detector_unit
Xbit1_2   ramp plate1  select1 vdda duras_detector_unit
Xbit2_1   ramp plate2  select2 vdda duras_detector_unit
Xbit2_2   ramp plate2  select2 vdda duras_detector_unit
Xbit2_3   ramp plate2  select2 vdda duras_detector_unit
Xbit2_4   ramp plate2  select2 vdda duras_detector_unit
Xbit3_1   ramp plate3  select3 vdda duras_detector_unit
Xbit3_2   ramp plate3  select3 vdda duras_detector_unit
Xbit3_3   ramp plate3  select3 vdda duras_detector_unit
Xbit3_4   ramp plate3  select3 vdda duras_detector_unit
Xbit3_5   ramp plate3  select3 vdda duras_detector_unit
Xbit3_6   ramp plate3  select3 vdda duras_detector_unit
Xbit3_7   ramp plate3  select3 vdda duras_detector_unit
Xbit3_8   ramp plate3  select3 vdda duras_detector_unit
Xbit4_1   ramp plate4a select4 vdda duras_detector_unit
Xbit4_2   ramp plate4a select4 vdda duras_detector_unit
Xbit4_3   ramp plate4a select4 vdda duras_detector_unit
Xbit4_4   ramp plate4a select4 vdda duras_detector_unit
Xbit4_5   ramp plate4a select4 vdda duras_detector_unit
Xbit4_6   ramp plate4a select4 vdda duras_detector_unit
Xbit4_7   ramp plate4a select4 vdda duras_detector_unit
Xbit4_8   ramp plate4a select4 vdda duras_detector_unit
Xbit4_9   ramp plate4b select4 vdda duras_detector_unit
Xbit4_10  ramp plate4b select4 vdda duras_detector_unit
Xbit4_11  ramp plate4b select4 vdda duras_detector_unit
Xbit4_12  ramp plate4b select4 vdda duras_detector_unit
Xbit4_13  ramp plate4b select4 vdda duras_detector_unit
Xbit4_14  ramp plate4b select4 vdda duras_detector_unit
Xbit4_15  ramp plate4b select4 vdda duras_detector_unit
Xbit4_16  ramp plate4b select4 vdda duras_detector_unit
Xbit5_1   ramp plate5a select5 vdda duras_detector_unit
Xbit5_2   ramp plate5a select5 vdda duras_detector_unit
Xbit5_3   ramp plate5a select5 vdda duras_detector_unit
Xbit5_4   ramp plate5a select5 vdda duras_detector_unit
Xbit5_5   ramp plate5a select5 vdda duras_detector_unit
Xbit5_6   ramp plate5a select5 vdda duras_detector_unit
Xbit5_7   ramp plate5a select5 vdda duras_detector_unit
Xbit5_8   ramp plate5a select5 vdda duras_detector_unit
Xbit5_9   ramp plate5b select5 vdda duras_detector_unit
Xbit5_10  ramp plate5b select5 vdda duras_detector_unit
Xbit5_11  ramp plate5b select5 vdda duras_detector_unit
Xbit5_12  ramp plate5b select5 vdda duras_detector_unit
Xbit5_13  ramp plate5b select5 vdda duras_detector_unit
Xbit5_14  ramp plate5b select5 vdda duras_detector_unit
Xbit5_15  ramp plate5b select5 vdda duras_detector_unit
Xbit5_16  ramp plate5b select5 vdda duras_detector_unit
Xbit5_17  ramp plate5c select5 vdda duras_detector_unit
Xbit5_18  ramp plate5c select5 vdda duras_detector_unit
Xbit5_19  ramp plate5c select5 vdda duras_detector_unit
Xbit5_20  ramp plate5c select5 vdda duras_detector_unit
Xbit5_21  ramp plate5c select5 vdda duras_detector_unit
Xbit5_22  ramp plate5c select5 vdda duras_detector_unit
Xbit5_23  ramp plate5c select5 vdda duras_detector_unit
Xbit5_24  ramp plate5c select5 vdda duras_detector_unit
Xbit5_25  ramp plate5d select5 vdda duras_detector_unit
Xbit5_26  ramp plate5d select5 vdda duras_detector_unit
Xbit5_27  ramp plate5d select5 vdda duras_detector_unit
Xbit5_28  ramp plate5d select5 vdda duras_detector_unit
Xbit5_29  ramp plate5d select5 vdda duras_detector_unit
Xbit5_30  ramp plate5d select5 vdda duras_detector_unit
Xbit5_31  ramp plate5d select5 vdda duras_detector_unit
Xbit5_32  ramp plate5d select5 vdda duras_detector_unit

* sampling clock
Xclock_p    clock     ramp     vdda      vdda sg13_lv_pmos w=1.6u l=0.13u as=0.544p ad=0.544p ps=3.88u pd=3.88u        $ sharp edge from the slow ramp
Xclock_n    clock     ramp     vss       vss  sg13_lv_nmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

*-----------------------------------------------------------------------------
* Done detection
*-----------------------------------------------------------------------------
* A side is seen as done when its output falls a PMOS threshold below the
* other, so a latch hovering at its metastable level reads as busy at any
* common mode. Both sides pull one node, done, and everything after it is
* shared by the two polarities, so only the two sensing PMOS and the weak
* stacks below them can skew one polarity against the other.
Xseen_p_p   done      latp     latn      vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u            $ on once latp is a threshold below latn
Xseen_n_p   done      latn     latp      vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u            $ on once latn is a threshold below latp

* weak pull-down while both outputs are high, both stack orders
Xseen_p_n   done      latp     stack1    vss  sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseen_p_m   stack1    latn     vss       vss  sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseen_n_n   done      latn     stack2    vss  sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xseen_n_m   stack2    latp     vss       vss  sg13_lv_nmos w=0.3u l=0.26u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* busy, shared by both polarities
Xbusy_n     busy      done     vss       vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xbusy_p     busy      done     vdda      vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

*-----------------------------------------------------------------------------
* Sampler
*-----------------------------------------------------------------------------
* sample buffer
* The buffer keeps the sampler's switching off the clock node, so the
* delay does not depend on the flag. Its first stage drives the link up
* to the sampler strip, where the second stage sits beside its loads. The
* rising path sets where the catch latch closes, and so the data band in
* code, and the falling path how soon the flag latch closes and the catch
* latch opens again.
Xsample_b_p        sample_b        clock         vdda            vdda sg13_lv_pmos w=4.8u l=0.13u as=1.632p ad=1.632p ps=10.28u pd=10.28u $ closes the flag latch soon after the ramp recharges
Xsample_b_n        sample_b        clock         vss             vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ places the sample instant
Xsample_p          sample          sample_b      vdda            vdda sg13_lv_pmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ places the sample instant and the data band mid-range
Xsample_n          sample          sample_b      vss             vss  sg13_lv_nmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ closes the flag latch soon after the ramp recharges

* later complement of sample
* The flag latch opens through it only once sample has risen, after the
* slave has closed, and it closes through it before the catch latch lets
* a rising busy in.
Xsample_late_b_p   sample_late_b   sample        vdda            vdda sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ closes the flag latch fast
Xsample_late_b_n   sample_late_b   sample        vss             vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u

* slave clock
* The slave opens as clki falls, not as the ramp recharges, which takes
* some 450 ps more at slow and code 63.
Xclki_b_p          clki_b          clki          vdda            vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ light on clki
Xclki_b_n          clki_b          clki          vss             vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xclki_d_p          clki_d          clki_b        vdda            vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xclki_d_n          clki_d          clki_b        vss             vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* catch latch, open while sample is low
* It follows busy and keeps what it held as sample rose. A decision that
* ends at that instant leaves it between the rails, and its weak keeper
* settles it slowly: on the extracted detector at tt it hovered for some
* 600 ps, past the fall of clki, and at slow sample rises only about
* 200 ps before clki falls at code 32. A stronger keeper lengthened the
* setup and moved the data band up the code range (failures 10.8), and a
* hold after it moved the band out of the range (failures 10.11).
Xcatch_up_p        catch_up        sample        vdda            vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ the decided edge rises through this stack
Xcatch_p           caught_b        busy          catch_up        vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xcatch_n           caught_b        sample_late_b catch_down      vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xcatch_down_n      catch_down      busy          vss             vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xcaught_p          caught          caught_b      vdda            vdda sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xcaught_n          caught          caught_b      vss             vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xcatch_keep_up_p   catch_keep_up   caught        vdda            vdda sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak, so a late busy edge still turns it
Xcatch_keep_p      caught_b        sample_late_b catch_keep_up   vdda sg13_lv_pmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xcatch_keep_n      caught_b        sample        catch_keep_down vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
Xcatch_keep_down_n catch_keep_down caught        vss             vss  sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* copy of caught
* The flag latch's wide inputs hang on this copy, not on the catch latch,
* because their charge depends on the stored flag and would make the
* sample instant depend on the last decision.
Xcaught_copy_p     caught_copy     caught_b      vdda            vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ drives the flag latch's inputs
Xcaught_copy_n     caught_copy     caught_b      vss             vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* flag latch, open while sample is high
Xflag_in_up_p      flag_in_up      caught_copy   vdda            vdda sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ sets the flag well inside the high phase at slow
Xflag_in_p         flag_b          sample_late_b flag_in_up      vdda sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
Xflag_in_n         flag_b          sample        flag_in_down    vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xflag_in_down_n    flag_in_down    caught_copy   vss             vss  sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xflag_p            flag            flag_b        vdda            vdda sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xflag_n            flag            flag_b        vss             vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xflag_keep_up_p    flag_keep_up    flag          vdda            vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xflag_keep_p       flag_b          sample        flag_keep_up    vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xflag_keep_n       flag_b          sample_late_b flag_keep_down  vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xflag_keep_down_n  flag_keep_down  flag          vss             vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* slave and output, open while clki is low
* The slave opens as clki falls, while the flag latch is still open until
* sample falls, and closes as clki rises, before sample rises and the flag
* latch opens again. slow holds through the next rising edge of clki,
* where the logic captures it. It changes once a cycle once the catch
* latch has settled by the time clki falls, which a decision ending at
* the sample instant can defeat (failures 10.11).
Xpass_up_p         pass_up         flag          vdda            vdda sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ the slave settles soon after it opens at slow
Xpass_p            held_b          clki_d        pass_up         vdda sg13_lv_pmos w=2.4u l=0.13u as=0.816p ad=0.816p ps=5.48u pd=5.48u
Xpass_n            held_b          clki_b        pass_down       vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xpass_down_n       pass_down       flag          vss             vss  sg13_lv_nmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
Xkeep_up_p         keep_up         slow          vdda            vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xkeep_p            held_b          clki_b        keep_up         vdda sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xkeep_n            held_b          clki_d        keep_down       vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xkeep_down_n       keep_down       slow          vss             vss  sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xslow_p            slow            held_b        vdda            vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u    $ a standard-cell input and a route, settled early at slow
Xslow_n            slow            held_b        vss             vss  sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends duras_detector
