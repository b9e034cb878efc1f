* AURT row decoder and replica wordline driver

* gates
.subckt aurt_dec_inv a y vdd vss wn=0.42 wp=0.84
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends aurt_dec_inv

.subckt aurt_dec_nand2 a b y vdd vss wn=0.84 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={2*wn+0.3}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={2*wn+0.3} ps={2*wn+0.58}
.ends aurt_dec_nand2

.subckt aurt_dec_nor2 a b y vdd vss wn=2.0 wpa=4.0 wpb=4.0
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wpa} l=0.15 ad={wpa*0.29} as={wpa*0.15} pd={2*wpa+0.58} ps={2*wpa+0.3}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wpb} l=0.15 ad={wpb*0.15} as={wpb*0.29} pd={2*wpb+0.3} ps={2*wpb+0.58}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends aurt_dec_nor2

.subckt aurt_dec_nand3 a b c y vdd vss wn=1.26 wp=0.84 wpc=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wpc} l=0.15 ad={wpc*0.29} as={wpc*0.29} pd={2*wpc+0.58} ps={2*wpc+0.58}
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={2*wn+0.3}
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.15} pd={2*wn+0.3} ps={2*wn+0.3}
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={2*wn+0.3} ps={2*wn+0.58}
.ends aurt_dec_nand3

* sae load of one sense amplifier as first drawn: tail enable, isolation and set-reset gates
* The drawn bit has since widened its tail-delay inverter and isolation PMOS. The lead that
* these loads set still matches trip to sae within -2.5 to 6.3 ps at every corner and
* supply (read bench on 8af7302), so the copy keeps the first sizes.
.subckt aurt_dec_saeload a vdd vss
xtailn vss a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtailp vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xiso vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xisob vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsetn vss a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xrstn vss a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xsetp vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrstp vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends aurt_dec_saeload

* gate load of one NAND3 input
* sizes of a wordline NAND3's enable input
.subckt aurt_dec_load a vdd vss wn=1.26 wp=2.0
xp vdd a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn vss a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends aurt_dec_load

.subckt aurt_decoder ra0 ra1 ra2 ra3 acc rd trip rwl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* address complements
* minimum inverters, each drives two NAND2 inputs
xrainv0 ra0 ra0b vdd vss aurt_dec_inv wn=0.42 wp=0.84
xrainv1 ra1 ra1b vdd vss aurt_dec_inv wn=0.42 wp=0.84
xrainv2 ra2 ra2b vdd vss aurt_dec_inv wn=0.42 wp=0.84
xrainv3 ra3 ra3b vdd vss aurt_dec_inv wn=0.42 wp=0.84

* predecode, low pair and high pair
* 0.84 um series NMOS, and a 1.68 um inverter for four NAND3 inputs and 60 um of wire
xpan0 ra0b ra1b pan0 vdd vss aurt_dec_nand2 wn=0.84 wp=0.84
xpai0 pan0 pa0 vdd vss aurt_dec_inv wn=0.84 wp=1.68
cpa0 pa0 vss 8f
xpan1 ra0 ra1b pan1 vdd vss aurt_dec_nand2 wn=0.84 wp=0.84
xpai1 pan1 pa1 vdd vss aurt_dec_inv wn=0.84 wp=1.68
cpa1 pa1 vss 8f
xpan2 ra0b ra1 pan2 vdd vss aurt_dec_nand2 wn=0.84 wp=0.84
xpai2 pan2 pa2 vdd vss aurt_dec_inv wn=0.84 wp=1.68
cpa2 pa2 vss 8f
xpan3 ra0 ra1 pan3 vdd vss aurt_dec_nand2 wn=0.84 wp=0.84
xpai3 pan3 pa3 vdd vss aurt_dec_inv wn=0.84 wp=1.68
cpa3 pa3 vss 8f
xpbn0 ra2b ra3b pbn0 vdd vss aurt_dec_nand2 wn=0.84 wp=0.84
xpbi0 pbn0 pb0 vdd vss aurt_dec_inv wn=0.84 wp=1.68
cpb0 pb0 vss 8f
xpbn1 ra2 ra3b pbn1 vdd vss aurt_dec_nand2 wn=0.84 wp=0.84
xpbi1 pbn1 pb1 vdd vss aurt_dec_inv wn=0.84 wp=1.68
cpb1 pb1 vss 8f
xpbn2 ra2b ra3 pbn2 vdd vss aurt_dec_nand2 wn=0.84 wp=0.84
xpbi2 pbn2 pb2 vdd vss aurt_dec_inv wn=0.84 wp=1.68
cpb2 pb2 vss 8f
xpbn3 ra2 ra3 pbn3 vdd vss aurt_dec_nand2 wn=0.84 wp=0.84
xpbi3 pbn3 pb3 vdd vss aurt_dec_inv wn=0.84 wp=1.68
cpb3 pb3 vss 8f

* access enable through a copy of the slowest predecode path
* The copy holds the wordline enable behind the decoded address at every corner.
xacc1 acc accb vdd vss aurt_dec_inv wn=0.42 wp=0.84
xacc2 accb acc2 vdd vss aurt_dec_inv wn=0.42 wp=0.84
xaccn acc2 vdd accdn vdd vss aurt_dec_nand2 wn=0.84 wp=0.84
xacci accdn accd vdd vss aurt_dec_inv wn=0.84 wp=1.68
xaccl0 accd vdd vss aurt_dec_load wn=1.26 wp=0.84
xaccl1 accd vdd vss aurt_dec_load wn=1.26 wp=0.84
cacc accd vss 8f

* replica lead, a half-size copy of the trip inverter and the sae gates with their loads
* rwl leaves this far ahead of the wordlines, so that the trip-to-sae delay is cancelled.
* The copy starts from accdn, which falls as the replica bitline does in a read.
xltp lt accdn vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xltn lt accdn vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xltl lt vdd vss aurt_dec_load wn=2.0 wp=2.0
clt lt vss 4f
xleadn lt vdd leadn vdd vss aurt_dec_nand2 wn=1.5 wp=0.42
xleadi leadn lead vdd vss aurt_dec_inv wn=2.0 wp=4.0
xleadl0 lead vdd vss aurt_dec_saeload
xleadl1 lead vdd vss aurt_dec_saeload
* one more load makes up for the acc copy's last inverter, which the rwl enable waits for
* and the lead does not
xleadl2 lead vdd vss aurt_dec_saeload
clead lead vss 4f

* wordline enable
* acc drops the enable at once when clk falls, ahead of the precharge. In a read the trip
* ends it one gate later, so the wordline falls one gate after sae.
xenn lead acc enn vdd vss aurt_dec_nand2 wn=1.5 wp=1.0
* drives 16 NAND3 inputs and 60 um of wire, about 70 fF
* The trip input's PMOS is kept at 4 um to load trip lightly; the other carries the rise.
xwen enn trip wen vdd vss aurt_dec_nor2 wn=4.0 wpa=12.0 wpb=4.0
cwen wen vss 8f

* replica wordline enable, a half-size copy, in reads only
* The replica stays precharged in writes, so a write draws no replica current.
xrenn accd rd renn vdd vss aurt_dec_nand2 wn=0.75 wp=0.5
xren renn vss ren vdd vss aurt_dec_nor2 wn=2.0 wpa=6.0 wpb=2.0
cren ren vss 4f
xrenl0 ren vdd vss aurt_dec_load
xrenl1 ren vdd vss aurt_dec_load
xrenl2 ren vdd vss aurt_dec_load
xrenl3 ren vdd vss aurt_dec_load
xrenl4 ren vdd vss aurt_dec_load
xrenl5 ren vdd vss aurt_dec_load
xrenl6 ren vdd vss aurt_dec_load

* wordline drivers
* 4 um pull-up for a 10-90% rise under 200 ps into 16 cells and wire at tt. The wide
* enable PMOS and the 4 um pull-down end a read wordline within about 100 ps of the trip.
xwn0 pa0 pb0 wen wln0 vdd vss aurt_dec_nand3 wn=1.26 wp=0.84 wpc=2.0
xwi0 wln0 wl0 vdd vss aurt_dec_inv wn=4.0 wp=4.0
xwn1 pa1 pb0 wen wln1 vdd vss aurt_dec_nand3 wn=1.26 wp=0.84 wpc=2.0
xwi1 wln1 wl1 vdd vss aurt_dec_inv wn=4.0 wp=4.0
xwn2 pa2 pb0 wen wln2 vdd vss aurt_dec_nand3 wn=1.26 wp=0.84 wpc=2.0
xwi2 wln2 wl2 vdd vss aurt_dec_inv wn=4.0 wp=4.0
xwn3 pa3 pb0 wen wln3 vdd vss aurt_dec_nand3 wn=1.26 wp=0.84 wpc=2.0
xwi3 wln3 wl3 vdd vss aurt_dec_inv wn=4.0 wp=4.0
xwn4 pa0 pb1 wen wln4 vdd vss aurt_dec_nand3 wn=1.26 wp=0.84 wpc=2.0
xwi4 wln4 wl4 vdd vss aurt_dec_inv wn=4.0 wp=4.0
xwn5 pa1 pb1 wen wln5 vdd vss aurt_dec_nand3 wn=1.26 wp=0.84 wpc=2.0
xwi5 wln5 wl5 vdd vss aurt_dec_inv wn=4.0 wp=4.0
xwn6 pa2 pb1 wen wln6 vdd vss aurt_dec_nand3 wn=1.26 wp=0.84 wpc=2.0
xwi6 wln6 wl6 vdd vss aurt_dec_inv wn=4.0 wp=4.0
xwn7 pa3 pb1 wen wln7 vdd vss aurt_dec_nand3 wn=1.26 wp=0.84 wpc=2.0
xwi7 wln7 wl7 vdd vss aurt_dec_inv wn=4.0 wp=4.0
xwn8 pa0 pb2 wen wln8 vdd vss aurt_dec_nand3 wn=1.26 wp=0.84 wpc=2.0
xwi8 wln8 wl8 vdd vss aurt_dec_inv wn=4.0 wp=4.0
xwn9 pa1 pb2 wen wln9 vdd vss aurt_dec_nand3 wn=1.26 wp=0.84 wpc=2.0
xwi9 wln9 wl9 vdd vss aurt_dec_inv wn=4.0 wp=4.0
xwn10 pa2 pb2 wen wln10 vdd vss aurt_dec_nand3 wn=1.26 wp=0.84 wpc=2.0
xwi10 wln10 wl10 vdd vss aurt_dec_inv wn=4.0 wp=4.0
xwn11 pa3 pb2 wen wln11 vdd vss aurt_dec_nand3 wn=1.26 wp=0.84 wpc=2.0
xwi11 wln11 wl11 vdd vss aurt_dec_inv wn=4.0 wp=4.0
xwn12 pa0 pb3 wen wln12 vdd vss aurt_dec_nand3 wn=1.26 wp=0.84 wpc=2.0
xwi12 wln12 wl12 vdd vss aurt_dec_inv wn=4.0 wp=4.0
xwn13 pa1 pb3 wen wln13 vdd vss aurt_dec_nand3 wn=1.26 wp=0.84 wpc=2.0
xwi13 wln13 wl13 vdd vss aurt_dec_inv wn=4.0 wp=4.0
xwn14 pa2 pb3 wen wln14 vdd vss aurt_dec_nand3 wn=1.26 wp=0.84 wpc=2.0
xwi14 wln14 wl14 vdd vss aurt_dec_inv wn=4.0 wp=4.0
xwn15 pa3 pb3 wen wln15 vdd vss aurt_dec_nand3 wn=1.26 wp=0.84 wpc=2.0
xwi15 wln15 wl15 vdd vss aurt_dec_inv wn=4.0 wp=4.0

* replica wordline driver, a copy of a wordline driver
xrwn vdd vdd ren rwln vdd vss aurt_dec_nand3 wn=1.26 wp=0.84 wpc=2.0
xrwi rwln rwl vdd vss aurt_dec_inv wn=4.0 wp=4.0

* dummy row, 9 cells whose bitline stubs connect to nothing else
* With the seven driven replica cells it matches the 16 cells of a wordline. Stubs tied to a
* supply would draw a read current from every dummy cell for as long as rwl is high.
xdummy0 dbl0 dblb0 rwl vdd vss aurt_bitcell
xdummy1 dbl1 dblb1 rwl vdd vss aurt_bitcell
xdummy2 dbl2 dblb2 rwl vdd vss aurt_bitcell
xdummy3 dbl3 dblb3 rwl vdd vss aurt_bitcell
xdummy4 dbl4 dblb4 rwl vdd vss aurt_bitcell
xdummy5 dbl5 dblb5 rwl vdd vss aurt_bitcell
xdummy6 dbl6 dblb6 rwl vdd vss aurt_bitcell
xdummy7 dbl7 dblb7 rwl vdd vss aurt_bitcell
xdummy8 dbl8 dblb8 rwl vdd vss aurt_bitcell
* dummy row's wordline wire, 9 cells at the drawn cell's 0.823 fF
* The replica column's driven wordlines and their strap come with its extraction.
crwl rwl vss 7.4f
.ends aurt_decoder
