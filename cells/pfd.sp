.subckt pfd vdd vss ref fb up upb dn dnb iref

* REFERENCE
xmnref iref iref vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 20 uA from the pump reference

* REF FLIP-FLOP
* Node a is dynamic while the clock is high. A weak keeper makes b and q a static latch, so the
* state survives leakage at 125 C. The q stage is a NOR with the reset. The keeper pmos is made
* the stronger side, so the operating point lands with b high and q low.
* The b pull-down and the q stage are sized for fast edges. On a slow ramp the threshold
* mismatch of the next gate turns directly into static phase error.
xmpref1 p_ref rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpref2 a_ref ref p_ref vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmnref1 a_ref rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpref3 b_ref a_ref vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmnref2 b_ref ref n_ref vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmnref3 n_ref a_ref vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmnref4 q_ref b_ref vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmnref12 q_ref rst vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpref4 m_ref b_ref vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmpref12 q_ref rst m_ref vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmnref5 b_ref q_ref vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
xmpref5 b_ref q_ref vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper

* FB FLIP-FLOP
xmpfb1 p_fb rst vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmpfb2 a_fb fb p_fb vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmnfb1 a_fb rst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpfb3 b_fb a_fb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
xmnfb2 b_fb fb n_fb vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmnfb3 n_fb a_fb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmnfb4 q_fb b_fb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmnfb12 q_fb rst vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpfb4 m_fb b_fb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmpfb12 q_fb rst m_fb vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmnfb5 b_fb q_fb vss vss sg13_lv_nmos w=0.15u l=1.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ keeper
xmpfb5 b_fb q_fb vdd vdd sg13_lv_pmos w=0.6u l=0.3u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ keeper

* RESET DELAY
* The overlap is the time a copy of the pump reference (vdd over rppd) takes to charge ramp
* to the trip inverter. ramp starts when the later b falls, about 50 ps before q rises, so most
* of the q stage delay drops out of the width. The source runs all the time and the clears sink
* its current while either b is high, so neither its gate nor the cascode node swings.
xmnmirror pmirror iref vss vss sg13_lv_nmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xmpmirror pmirror pmirror vdd vdd sg13_lv_pmos w=6u l=0.5u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmpsource cascode pmirror vdd vdd sg13_lv_pmos w=72u l=0.5u ng=12 as=15.48p ad=13.68p ps=89.16u pd=76.56u $ 240 uA, 12 units
xmpcascode ramp vss cascode vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u $ hides the source drain from ramp
xmnclear1 ramp b_ref vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ wide, so ramp idles near ground with the whole current on one clear
xmnclear2 ramp b_fb vss vss sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcramp ramp vss cap_cmim w=2.6u l=2.6u $ 10.6 fF, about a quarter of ramp
xmntrip trip ramp vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ strong nmos lowers the trip, since the source loses headroom above about 0.55 V
xmptrip trip ramp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnrst rst trip vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmprst rst trip vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* COMPLEMENTARY OUTPUTS
* The transmission gate stands in for one inverter delay, and a weak latch across t and s
* pulls the two paths to cross together, so up and upb switch at the same time.
xmnref6 t_ref q_ref vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmpref6 t_ref q_ref vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmnref7 up t_ref vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpref7 up t_ref vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnref8 q_ref vdd s_ref vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpref8 q_ref vss s_ref vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
xmnref9 s_ref t_ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpref9 s_ref t_ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnref10 t_ref s_ref vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpref10 t_ref s_ref vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnref11 upb s_ref vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpref11 upb s_ref vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnfb6 t_fb q_fb vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
xmpfb6 t_fb q_fb vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
xmnfb7 dn t_fb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpfb7 dn t_fb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnfb8 q_fb vdd s_fb vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpfb8 q_fb vss s_fb vdd sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
xmnfb9 s_fb t_fb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpfb9 s_fb t_fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnfb10 t_fb s_fb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmpfb10 t_fb s_fb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmnfb11 dnb s_fb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpfb11 dnb s_fb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* WIRE LOAD ESTIMATES
cw_a_ref a_ref vss 1f
cw_b_ref b_ref vss 1f
cw_q_ref q_ref vss 1f
cw_a_fb a_fb vss 1f
cw_b_fb b_fb vss 1f
cw_q_fb q_fb vss 1f
cw_cascode cascode vss 0.5f
cw_ramp ramp vss 1f
cw_trip trip vss 1f
cw_rst rst vss 2f
cw_t_ref t_ref vss 1f
cw_s_ref s_ref vss 1f
cw_t_fb t_fb vss 1f
cw_s_fb s_fb vss 1f
cw_up up vss 3f
cw_upb upb vss 3f
cw_dn dn vss 3f
cw_dnb dnb vss 3f
.ends pfd
