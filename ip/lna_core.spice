.subckt lna_core vdd vss g_p g_n s_p s_n d_p d_n tank_p tank_n vg vtune b3 b2 b1 b0

* GATE BIAS
XRgp vg g_p vss rppd w=0.5u l=40u          ; 21 k, costs 0.04 dB of noise figure
XRgn vg g_n vss rppd w=0.5u l=40u

* INPUT PAIR
* Each side is drawn as two halves in a p n n p row for a common centroid, each half with its own Cgs MIM
* below it, so devices and MIMs are listed twice a side.
XM1pa xp g_p s_p vss sg13_lv_nmos w=80u l=0.13u ng=40   ; 160u a side, 12 uA/um at 2 mA: gm/ID 12, fT 15 GHz
XM1pb xp g_p s_p vss sg13_lv_nmos w=80u l=0.13u ng=40
XM1na xn g_n s_n vss sg13_lv_nmos w=80u l=0.13u ng=40
XM1nb xn g_n s_n vss sg13_lv_nmos w=80u l=0.13u ng=40
XCgpa g_p s_p cap_cmim w=17.1u l=17.1u    ; 0.44 pF a half, 0.88 pF a side: resonates with Lg + Ls at 1.3 GHz, gm*Ls/C near 50 ohm
XCgpb g_p s_p cap_cmim w=17.1u l=17.1u
XCgna g_n s_n cap_cmim w=17.1u l=17.1u
XCgnb g_n s_n cap_cmim w=17.1u l=17.1u

* CASCODE
* Halves in the same p n n p order as the input pair.
XM2pa d_p vdd xp vss sg13_lv_nmos w=40u l=0.13u ng=20    ; 80u a side, 24 uA/um: gm/ID 10, fT 24 GHz, half the drain cap of a full copy
XM2pb d_p vdd xp vss sg13_lv_nmos w=40u l=0.13u ng=20
XM2na d_n vdd xn vss sg13_lv_nmos w=40u l=0.13u ng=20
XM2nb d_n vdd xn vss sg13_lv_nmos w=40u l=0.13u ng=20

* FIXED TANK CAPACITANCE
XCf tank_p tank_n cap_cmim w=25.65u l=25.65u ; 0.98 pF, keeps 2 % over 1.404 GHz at code 0 with the drain side, the wide wiring and both mixers counted

* VARACTOR
* Accumulation-mode PMOS, gate on the tank and channel and n-well on vtune. It gives a smoother C-V than an
* inversion-mode NMOS and keeps the well junction on the static vtune pin rather than on the tank.
XMvp vtune tank_p vtune vtune sg13_lv_pmos w=210u l=0.5u ng=42   ; about 1.2 to 0.4 pF over vtune 0 to vdd
XMvn vtune tank_n vtune vtune sg13_lv_pmos w=210u l=0.5u ng=42

* BANK
Xu0 tank_p tank_n b0 vss lna_bank_unit
Xu1a tank_p tank_n b1 vss lna_bank_unit
Xu1b tank_p tank_n b1 vss lna_bank_unit
Xu2a tank_p tank_n b2 vss lna_bank_unit
Xu2b tank_p tank_n b2 vss lna_bank_unit
Xu2c tank_p tank_n b2 vss lna_bank_unit
Xu2d tank_p tank_n b2 vss lna_bank_unit
Xu3a tank_p tank_n b3 vss lna_bank_unit
Xu3b tank_p tank_n b3 vss lna_bank_unit
Xu3c tank_p tank_n b3 vss lna_bank_unit
Xu3d tank_p tank_n b3 vss lna_bank_unit
Xu3e tank_p tank_n b3 vss lna_bank_unit
Xu3f tank_p tank_n b3 vss lna_bank_unit
Xu3g tank_p tank_n b3 vss lna_bank_unit
Xu3h tank_p tank_n b3 vss lna_bank_unit

.ends lna_core

.subckt lna_bank_unit tank_p tank_n bit vss
XCa tank_p xa cap_cmim w=8.6u l=8.6u        ; 111 fF, 1.3 % of frequency per unit, sized for code 15 at low vdd and best-case MIMs
XCb tank_n xb cap_cmim w=8.6u l=8.6u
XMs xa bit xb vss sg13_lv_nmos w=20u l=0.13u ng=10   ; unit Q about 65 on (50 at ss_cold), 7.5 fF differential off
XRa xa vss vss rhigh w=0.5u l=50u           ; about 140 k, sets the switch DC when off
XRb xb vss vss rhigh w=0.5u l=50u
.ends lna_bank_unit
