* ash_latch: the comparator's regenerative latch with its SR hold (Ashledger, architecture.md).
* Ports: inp inn  latch inputs (the storage capacitors' latch-side plates, common mode at VCM)
*        stb  strobe: high = evaluate, low = reset (precharge)
*        q qb  the decision, held by an SR stage from one strobe to the next; q = 1 when inp > inn
*        valid  low from stb rising until the decision has reached q, high once it has; high again
*               when stb falls (a latch still undecided then is forced: q keeps its previous value)
*        vdd vss
* A StrongARM latch: on stb both outputs a/b fall from VDD, the side whose input is higher falls first
* and the cross-coupled pairs regenerate. Kit inverters square a/b into da/db, which set and reset a
* NOR SR latch. valid = not stb, or the SR output agreeing with a set input: it can't rise before q.
* Sizes from sizing/size_comp.py. Junction areas follow the kit's finger geometry (as ash_tg).
.subckt ash_latch inp inn stb q qb valid vdd vss
* the strobe through a kit buffer: a defined edge into the latch's clock load (about 15 fF)
xbck ck stb vdd vss sg13g2_buf_2
* tail switch: 4 um, short, so the pair's sources fall in a few tens of ps
XM0 tl ck vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* input pair: its Vt mismatch is most of the latch's offset, which the gain ahead of it (preamp and
* Coos divider, about 11 at tt) divides: 12 um x 0.5 um gives 2.3 mV sigma of pair mismatch (3.9 mV um
* a device in the kit); the latch measured 2.7 mV sigma in all (24 seeds at tt, 4.5 mV with minimum
* cross-coupled and precharge devices), 0.24 mV at the comparator input; its gate load sets the divider
XM1 xa inp tl vss sg13_lv_nmos w=12u l=0.5u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
XM2 xb inn tl vss sg13_lv_nmos w=12u l=0.5u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
* cross-coupled NMOS: regeneration; 4 um x 0.26 um, not minimum, since their mismatch reaches the
* input divided only by the pair's early gain (minimum devices made the latch's offset 1.7 times worse)
XM3 a b xa vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4 b a xb vss sg13_lv_nmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* cross-coupled PMOS: restores the winning side to VDD; sized as the NMOS for the same reason
XM5 a b vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM6 b a vdd vdd sg13_lv_pmos w=4u l=0.26u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* precharge: a, b and the pair's drains to VDD while stb is low; 2 um x 0.26 um resets within 1 ns and
* keeps their mismatch (charge at stb rising) small
XM7 a ck vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM8 b ck vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM9 xa ck vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM10 xb ck vdd vdd sg13_lv_pmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* integration capacitors, 135 fF on the pair's drains: the pair integrates its own noise until a/b
* have fallen by |Vth,p|, and that noise goes as 1 / integral(gm dt); they lengthen the integration
* to 0.7 ns at tt (latch 9.5 uV at the comparator's input, comp_noise) for about 0.5 ns of resolve
xci1 xa vss cap_cmim w=9.49u l=9.49u
xci2 xb vss cap_cmim w=9.49u l=9.49u
* equal kit inverters on a and b: da = 1 when a fell, i.e. inp > inn
xia da a vdd vss sg13g2_inv_1
xib db b vdd vss sg13g2_inv_1
* NOR SR latch: da sets q, db resets it; both low (reset) holds
xnq q db qb vdd vss sg13g2_nor2_1
xnqb qb da q vdd vss sg13g2_nor2_1
* valid = not (stb and not decided), decided = (da and q) or (db and qb)
xand nd da q db qb vdd vss sg13g2_a22oi_1
xnv valid stb nd vdd vss sg13g2_nand2_1
.ends ash_latch
