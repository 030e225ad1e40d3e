.subckt latch inp inn lat cmp vddq vss

* CLOCK INVERTER
xclkp latb lat vddq vddq sg13_lv_pmos w=12u l=0.13u ng=2  ; drives the wide tail gate, four reset gates and about 15 fF of wiring
xclkn latb lat vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* TAIL SWITCH
xtail tail latb vddq vddq sg13_lv_pmos w=16u l=0.13u ng=2  ; on while lat is high; wide, so the pair sources rise at once

* INPUT PAIR
* The pair sits in its own well on the tail, like the preamp pair.
xin1 pside inp tail tail sg13_lv_pmos w=8u l=0.3u ng=2  ; 2.4 um2, 2 mV pair sigma
xin2 nside inn tail tail sg13_lv_pmos w=8u l=0.3u ng=2  ; same

* CROSS-COUPLED PAIRS
* The NMOS pair dominated the offset at minimum size, so it is 2 um2. A
* longer PMOS pair made the offset worse, because it regenerates later.
xcrossp1 outa outb pside vddq sg13_lv_pmos w=6u l=0.2u ng=2  ; 1.2 um2, more gm for the 30 fF of wiring on outa
xcrossp2 outb outa nside vddq sg13_lv_pmos w=6u l=0.2u ng=2
xcrossn1 outa outb vss vss sg13_lv_nmos w=8u l=0.5u ng=2  ; 4 um2, 2 mV sigma each
xcrossn2 outb outa vss vss sg13_lv_nmos w=8u l=0.5u ng=2

* RESET
xresetp1 pside latb vss vss sg13_lv_nmos w=0.5u l=0.13u  ; pulls the pair drains to vss while lat is low
xresetp2 nside latb vss vss sg13_lv_nmos w=0.5u l=0.13u
xreseto1 outa latb vss vss sg13_lv_nmos w=0.5u l=0.13u
xreseto2 outb latb vss vss sg13_lv_nmos w=0.5u l=0.13u

* OUTPUT INVERTERS
* Both outputs rest low, so they are inverted into the active-low set and reset inputs.
* The set lines, q and qb each carry about 30 fF of wiring. At 1 um the
* inverters and NAND gates took 0.7 ns of the decision time, and at 3 um the
* decision still took 2.03 ns at ss, 1.08 V and 125 C, so they are 6 um.
xinvap seta outa vddq vddq sg13_lv_pmos w=6u l=0.13u  ; equal loads on both outputs
xinvan seta outa vss vss sg13_lv_nmos w=3u l=0.13u
xinvbp setb outb vddq vddq sg13_lv_pmos w=6u l=0.13u
xinvbn setb outb vss vss sg13_lv_nmos w=3u l=0.13u

* NAND SR LATCH
* outb wins when inp is above inn, which pulls setb low and sets q.
xnandqp1 q setb vddq vddq sg13_lv_pmos w=6u l=0.13u
xnandqp2 q qb vddq vddq sg13_lv_pmos w=6u l=0.13u
xnandqn1 q setb stackq vss sg13_lv_nmos w=6u l=0.13u
xnandqn2 stackq qb vss vss sg13_lv_nmos w=6u l=0.13u
xnandbp1 qb seta vddq vddq sg13_lv_pmos w=6u l=0.13u
xnandbp2 qb q vddq vddq sg13_lv_pmos w=6u l=0.13u
xnandbn1 qb seta stackb vss sg13_lv_nmos w=6u l=0.13u
xnandbn2 stackb q vss vss sg13_lv_nmos w=6u l=0.13u

* OUTPUT BUFFER
xbufp cmp qb vddq vddq sg13_lv_pmos w=6u l=0.13u ng=2  ; cmp = not qb = q
xbufn cmp qb vss vss sg13_lv_nmos w=3u l=0.13u
.ends latch
