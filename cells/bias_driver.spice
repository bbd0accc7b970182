*-------------------------------------------------------------------------------
* bias_driver.spice    replica, follower and ballast for Q1's base
*-------------------------------------------------------------------------------

.subckt bias_driver vcc gnd x xg bias vb2 isrc_fol

*---- replica and its cascode
* Q_rep is two Nx=1 emitters against Q1's 64, so Q1 carries 32 x I_rep. The
* cascode on vb2 holds Q_rep's collector at c1, so both run at the same Vce
* and heat alike.
xqrep   cr rb gnd gnd npn13G2 Nx=1                  ; 1/64 of Q1
xqrepb  cr rb gnd gnd npn13G2 Nx=1                  ; 1/64 of Q1
xqcas   x vb2 cr gnd npn13G2 Nx=1                  ; Q2's density, so its emitter sits at c1
xqcasb  x vb2 cr gnd npn13G2 Nx=1
* The bleed keeps about 2.7 uA in the cascode at typ (cr at 0.73 V), and
* the search trims out what it takes from the replica.
xrbleed cr  gnd  gnd rhigh w=0.5u l=92u b=0       ; 272 kohm

*---- start-up path for x
* While vcc ramps the DAC has no headroom, and vb2 alone would charge Cx
* through the cascode's base-collector junction, holding it in deep
* saturation, where the extracted core stalled at slow_cold. This follower
* charges x instead, so the cascode stays forward-active. The short channel's
* higher threshold keeps it under 35 nA once x settles 0.15 to 0.29 V below
* vb2, which adds 1 uA to Iq before the search trims it out.
xmsu    vcc vb2 x gnd sg13_lv_nmos w=10u l=0.13u ng=2 as=2.7p ad=2.7p ps=21.08u pd=21.08u  ; 45 uA into Cx at the 1.7 V/us ramp

*---- R_rep, 32 units of R_b in series, 280 kohm
* Built from the same unit as R_b, so the ratio holds over corners and the
* base drops of Q_rep and Q1 stay equal.
xrrep1   bias  nr1   gnd rppd w=1u l=33.4u b=0
xrrep2   nr1   nr2   gnd rppd w=1u l=33.4u b=0
xrrep3   nr2   nr3   gnd rppd w=1u l=33.4u b=0
xrrep4   nr3   nr4   gnd rppd w=1u l=33.4u b=0
xrrep5   nr4   nr5   gnd rppd w=1u l=33.4u b=0
xrrep6   nr5   nr6   gnd rppd w=1u l=33.4u b=0
xrrep7   nr6   nr7   gnd rppd w=1u l=33.4u b=0
xrrep8   nr7   nr8   gnd rppd w=1u l=33.4u b=0
xrrep9   nr8   nr9   gnd rppd w=1u l=33.4u b=0
xrrep10  nr9   nr10  gnd rppd w=1u l=33.4u b=0
xrrep11  nr10  nr11  gnd rppd w=1u l=33.4u b=0
xrrep12  nr11  nr12  gnd rppd w=1u l=33.4u b=0
xrrep13  nr12  nr13  gnd rppd w=1u l=33.4u b=0
xrrep14  nr13  nr14  gnd rppd w=1u l=33.4u b=0
xrrep15  nr14  nr15  gnd rppd w=1u l=33.4u b=0
xrrep16  nr15  nr16  gnd rppd w=1u l=33.4u b=0
xrrep17  nr16  nr17  gnd rppd w=1u l=33.4u b=0
xrrep18  nr17  nr18  gnd rppd w=1u l=33.4u b=0
xrrep19  nr18  nr19  gnd rppd w=1u l=33.4u b=0
xrrep20  nr19  nr20  gnd rppd w=1u l=33.4u b=0
xrrep21  nr20  nr21  gnd rppd w=1u l=33.4u b=0
xrrep22  nr21  nr22  gnd rppd w=1u l=33.4u b=0
xrrep23  nr22  nr23  gnd rppd w=1u l=33.4u b=0
xrrep24  nr23  nr24  gnd rppd w=1u l=33.4u b=0
xrrep25  nr24  nr25  gnd rppd w=1u l=33.4u b=0
xrrep26  nr25  nr26  gnd rppd w=1u l=33.4u b=0
xrrep27  nr26  nr27  gnd rppd w=1u l=33.4u b=0
xrrep28  nr27  nr28  gnd rppd w=1u l=33.4u b=0
xrrep29  nr28  nr29  gnd rppd w=1u l=33.4u b=0
xrrep30  nr29  nr30  gnd rppd w=1u l=33.4u b=0
xrrep31  nr30  nr31  gnd rppd w=1u l=33.4u b=0
xrrep32  nr31  rb    gnd rppd w=1u l=33.4u b=0

*---- follower
* Long-channel LV NMOS: its low threshold leaves x at 1.40 V at slow_cold,
* where an npn follower would need 1.75 V. It is wide for headroom. R_rep
* drops 0.32 V at code 63 at slow_hot, where x then comes within about 20 mV
* of the DAC's compliance. At idle x sits 0.16 V (slow_hot) and 0.14 V
* (slow_cold) inside it.
* The follower gate is its own pin (xg), joined to x in the top netlist, so
* a bench can open the loop there.
xmf     vcc xg bias gnd sg13_lv_nmos w=160u l=1u ng=32 as=43.2p ad=43.2p ps=341.6u pd=341.6u

*---- follower sink, 10 x isrc_fol
xmsd    isrc_fol isrc_fol gnd gnd sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xms1    bias isrc_fol gnd gnd sg13_lv_nmos w=10u l=2u ng=2 as=2.7p ad=2.7p ps=21.08u pd=21.08u
xms2    bias isrc_fol gnd gnd sg13_lv_nmos w=10u l=2u ng=2 as=2.7p ad=2.7p ps=21.08u pd=21.08u

*---- loop compensation
* x is the dominant pole. The bias node stays small so its pole stays above
* the loop's crossover even at full injection.
* Cx is four MIMs, since one MIM may not exceed 5625 um2 (the kit's MIM.g).
xcxa    x gnd cap_cmim w=70.5u l=70.5u             ; 30 pF in all, keeps 45 deg at fast_cold with the top of inj_rng 3
xcxb    x gnd cap_cmim w=70.5u l=70.5u
xcxc    x gnd cap_cmim w=70.5u l=70.5u
xcxd    x gnd cap_cmim w=70.5u l=70.5u
xcbias  bias gnd cap_cmim w=25u l=25u              ; 0.94 pF
* R_rep and the base of Q_rep, with the wiring on rb, make a pole near the
* loop's crossover at full injection. The bypass puts a zero just under it,
* so Q_rep's base follows bias above a few MHz while R_rep still sets the DC
* drop. Its top plate, with the least substrate capacitance, is on rb.
xcff    rb bias cap_cmim w=18u l=18u               ; 0.49 pF, 82 deg at fast_cold against 44 deg without

.ends bias_driver
