* ilogate_levelup: 1.2 V logic to 3.3 V complementary switch-drive level shifter
*
* Ports: a y y_b avdd dvdd vss
*   a    : input, 0 / dvdd logic (sg13g2 standard-cell output), load ~5 fF (one lv inverter)
*   y    : output, same sense as a, 0 / avdd, sized for 300 fF (<= 0.5 ns edges)
*   y_b  : output, complement of y, 0 / avdd, sized for 300 fF
*   avdd : 3.0-3.6 V; dvdd : 1.08-1.32 V; vss : 0
* Structure: three lv inverters on dvdd (the only thin-oxide gates; they see 0..dvdd only; the
* second and third each drive one latch pull-down, the first only the second), a cross-coupled
* sg13_hv latch (nmos pull-downs driven from dvdd, pmos cross pull-ups), then two identical
* three-inverter hv chains, one from each latch node, so y and y_b have mirrored paths.
* The latch node that rises is slower than the one that falls; the first chain inverter is skewed
* (strong nmos) to speed the slow edge so rise and fall delays of y match (int_a / int_b overlap).
* Delay: the clk-to-window delay of the channel is the register's plus this cell's, and every
* nanosecond of it moves the leading edge of a pulse that starts on the beam edge into the previous
* window (doc/failures.md F21): the latch pull-downs are 20u (was 6u) against 2u cross pull-ups, which
* took 0.3 ns off the cell at ss_hot (1.85 -> 1.53 ns from its input, its switch loads, dev run).
* Quiescent current: leakage only (~0 at rest); dynamic CV^2 f into the 300 fF loads.

.subckt ilogate_levelup a y y_b avdd dvdd vss
* --- thin-oxide input buffer on dvdd (gates see at most dvdd <= 1.32 V) ---
xi0n ab a vss vss sg13_lv_nmos w=0.5u l=0.13u ; small: only input load for the std cell
xi0p ab a dvdd dvdd sg13_lv_pmos w=1u l=0.13u ; 2x nmos for mid-rail switching
xi1n abb ab vss vss sg13_lv_nmos w=3u l=0.13u ; drives the x pull-down gate (~25 fF) and xi2: fast gate edge at dvdd 1.08 V
xi1p abb ab dvdd dvdd sg13_lv_pmos w=6u l=0.13u ; 2x nmos, balances rise/fall
xi2n ab2 abb vss vss sg13_lv_nmos w=3u l=0.13u ; drives the z pull-down gate (~25 fF), so xi0 sees only xi1 (one extra fast lv stage)
xi2p ab2 abb dvdd dvdd sg13_lv_pmos w=6u l=0.13u ; 2x nmos, balances rise/fall
* --- cross-coupled hv latch: x low when a high, z low when a low ---
xn1 x abb vss vss sg13_hv_nmos w=20u l=0.45u ; pull-down, Vgs = dvdd only: 20u (was 6u) flips the latch ~0.2 ns sooner at ss_hot (doc/failures.md F21) and beats xp1 10:1 (matched to xn2)
xn2 z ab2 vss vss sg13_hv_nmos w=20u l=0.45u ; matched to xn1
xp1 x z avdd avdd sg13_hv_pmos w=2u l=0.45u ; cross pull-up: 2u speeds the rising latch node; the 20u nmos at 1.08 V still wins at avdd 3.6 (matched to xp2)
xp2 z x avdd avdd sg13_hv_pmos w=2u l=0.45u ; matched to xp1
cw_x x vss 3f ; wire load estimate
cw_z z vss 3f ; wire load estimate
* --- y chain (from x: x low -> y high) ---
xa1n x1 x vss vss sg13_hv_nmos w=3u l=0.45u ; skewed strong nmos: speeds the slow rising latch edge
xa1p x1 x avdd avdd sg13_hv_pmos w=1u l=0.45u ; light load on the latch node
xa2n x2 x1 vss vss sg13_hv_nmos w=2.5u l=0.45u ; fanout ~3 stage
xa2p x2 x1 avdd avdd sg13_hv_pmos w=6u l=0.45u ; pmos 2.4x nmos for equal edges
xa3n y x2 vss vss sg13_hv_nmos w=8u l=0.45u ; drives 300 fF in < 0.5 ns at ss 3.0 V
xa3p y x2 avdd avdd sg13_hv_pmos w=20u l=0.45u ; 2.5x nmos for equal edges
* --- y_b chain (from z), identical to the y chain ---
xb1n z1 z vss vss sg13_hv_nmos w=3u l=0.45u ; matched to xa1n
xb1p z1 z avdd avdd sg13_hv_pmos w=1u l=0.45u ; matched to xa1p
xb2n z2 z1 vss vss sg13_hv_nmos w=2.5u l=0.45u ; matched to xa2n
xb2p z2 z1 avdd avdd sg13_hv_pmos w=6u l=0.45u ; matched to xa2p
xb3n y_b z2 vss vss sg13_hv_nmos w=8u l=0.45u ; matched to xa3n
xb3p y_b z2 avdd avdd sg13_hv_pmos w=20u l=0.45u ; matched to xa3p
cw_x2 x2 vss 5f ; wire load estimate
cw_z2 z2 vss 5f ; wire load estimate
.ends ilogate_levelup
