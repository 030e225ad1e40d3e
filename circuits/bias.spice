.subckt bias pd pbias vddq vss

* CORE
* Beta multiplier, 10 uA a branch. The mirror top is the pbias unit that every
* consumer copies, so pbias is its own diode.
xp_ref pbias pbias vddq vddq sg13_lv_pmos w=8u l=1u
xp_copy nref pbias vddq vddq sg13_lv_pmos w=8u l=1u
* wide and long NMOS: weak inversion and a low threshold, so the PMOS and NMOS
* diodes fit in 1.08 V at -40 C
xn_ref nref nref vss vss sg13_lv_nmos w=40u l=2u ng=4
* K = 4 gives n kT/q ln 4, about 45 mV, across rset in weak inversion
xn_deg pbias nref src vss sg13_lv_nmos w=160u l=2u ng=16
xrset src rset_low vss rppd w=2u l=44u
* The low-threshold long NMOS leaks 100 nA at Vgs = 0, so power-down opens
* its source as well.
xn_enable rset_low pdb vss vss sg13_lv_nmos w=4u l=0.13u

* START-UP
* A small copy of the loop current holds sense high while the bias runs. In the
* zero-current state the long pull-down wins and the kick device feeds nref.
xp_sense sense pbias vddq vddq sg13_lv_pmos w=1u l=1u
xn_bleed sense vddq vss vss sg13_lv_nmos w=0.15u l=40u
xp_enable kick_src pd vddq vddq sg13_lv_pmos w=0.5u l=0.13u
xp_kick nref sense kick_src vddq sg13_lv_pmos w=0.5u l=1u

* POWER-DOWN
xp_pdinv pdb pd vddq vddq sg13_lv_pmos w=0.5u l=0.13u
xn_pdinv pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u
xp_off pbias pdb vddq vddq sg13_lv_pmos w=1u l=0.13u
xn_off nref pd vss vss sg13_lv_nmos w=1u l=0.13u
.ends bias
