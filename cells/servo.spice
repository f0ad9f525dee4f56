* ---------------------------------------------------------------------------
* servo.spice    DC servo integrating the voltage across Rin
* ---------------------------------------------------------------------------
.subckt servo INP INN CORR IB VDD VSS

* sense low-pass
* No capacitor goes to VSS here. The CM charge of the filtered nodes is drawn
* from n1 through XRN and flows in Rin, so the input gates alone set the pole.
XRP   INP   inp_f VSS rppd w=0.5u l=1000u b=40 m=1           ; 21 MOhm, the most that keeps 45 deg at ss_cold
XRN   INN   inn_f VSS rppd w=0.5u l=1000u b=40 m=1           ; matched to XRP
XCW1  inp_f VSS cparasitic C=10f
XCW2  inn_f VSS cparasitic C=10f

* reference ladder
XRL1  VDD   vhi   VSS rppd w=0.5u l=235u b=0 m=1             ; 0.053 VDD, threshold 0.2 V with comparator offset
XRL2  vhi   vref  VSS rppd w=0.5u l=195u b=9 m=1             ; 1.5 uA ladder
XRL3  vref  vlo   VSS rppd w=0.5u l=195u b=9 m=1
XRL4  vlo   VSS   VSS rppd w=0.5u l=235u b=0 m=1
XCR   vref  VSS   cap_cmim w=40u l=40u m=1                   ; filters ladder noise on the steering gate

* bias
XMB0  IB    IB    VSS VSS sg13_hv_nmos w=20u l=8u ng=5 m=1   ; 1 uA per finger at IB = 5 uA
XMB1  vbp   IB    VSS VSS sg13_hv_nmos w=4u l=8u ng=1 m=1
XMB2  vbp   vbp   VDD VDD sg13_hv_pmos w=4u l=8u ng=1 m=1

* input pairs
XMT   tail_p vbp  VDD VDD sg13_hv_pmos w=4u l=8u ng=1 m=1    ; 1 uA tail
XMP1  na    inp_f tail_p VDD sg13_hv_pmos w=400u l=4u ng=20 m=1 ; weak inversion, 0.16 mV pair sigma
XMP2  nb    inn_f tail_p VDD sg13_hv_pmos w=400u l=4u ng=20 m=1
XMS   sw    vref  tail_p VDD sg13_hv_pmos w=800u l=4u ng=40 m=1 ; twice a pair device, even split at VDD/2
XMSW  sw    sw    VSS VSS sg13_hv_nmos w=8u l=8u ng=2 m=1
XMTN  tail_n sw   VSS VSS sg13_hv_nmos w=8u l=8u ng=2 m=1
XMTM  sw    vbp   VDD VDD sg13_hv_pmos w=2u l=40u ng=1 m=1   ; 0.1 uA keeps XMSW biased at every level
XMN1  pa    inp_f tail_n VSS sg13_hv_nmos w=400u l=4u ng=20 m=1 ; weak inversion, 0.25 mV pair sigma
XMN2  pb    inn_f tail_n VSS sg13_hv_nmos w=400u l=4u ng=20 m=1

* input loads
XMLA  pa    pa    VDD VDD sg13_hv_pmos w=40u l=40u ng=4 m=1  ; 1600 um2 for matching
XMLB  pb    pb    VDD VDD sg13_hv_pmos w=40u l=40u ng=4 m=1
XMBA  pa    IB    VSS VSS sg13_hv_nmos w=4u l=80u ng=1 m=1   ; 0.1 uA, n loads never idle
XMBB  pb    IB    VSS VSS sg13_hv_nmos w=4u l=80u ng=1 m=1
XMXA  nb    pa    VDD VDD sg13_hv_pmos w=40u l=40u ng=4 m=1
XMXB  na    pb    VDD VDD sg13_hv_pmos w=40u l=40u ng=4 m=1
XMLC  na    na    VSS VSS sg13_hv_nmos w=240u l=40u ng=24 m=1 ; 24 fingers, divides by 24 into XMON
XMLD  nb    nb    VSS VSS sg13_hv_nmos w=40u l=40u ng=4 m=1
XMOB  pc    nb    VSS VSS sg13_hv_nmos w=40u l=40u ng=4 m=1
XMLE  pc    pc    VDD VDD sg13_hv_pmos w=240u l=40u ng=24 m=1 ; 24 fingers, divides by 24 into XMOP
XMOP  vc    pc    VDD VDD sg13_hv_pmos w=10u l=40u ng=1 m=1  ; one finger, sets the loop time constant
XMON  vc    na    VSS VSS sg13_hv_nmos w=10u l=40u ng=1 m=1

* hold switch
XMH1  inp_f run_b inn_f VSS sg13_hv_nmos w=1u l=1u ng=1 m=1  ; shorts the sensed voltage in hold
XMH2  inp_f run   inn_f VDD sg13_hv_pmos w=2u l=1u ng=1 m=1

* integrator
* Every top plate sits on vref. The internal node of each cap_cmim then
* hangs on the driven reference, not on vc, where the sign-off's node shunts
* would leak 1.5 nA against the input stage's 0.15 uS.
XCI1  vref  vc    cap_cmim w=110u l=110u m=1                 ; 145 pF in all, 400 us at ss_cold in the 1 MHz range
XCI2  vref  vc    cap_cmim w=110u l=110u m=1
XCI3  vref  vc    cap_cmim w=110u l=110u m=1
XCI4  vref  vc    cap_cmim w=110u l=110u m=1
XCI5  vref  vc    cap_cmim w=110u l=110u m=1
XCI6  vref  vc    cap_cmim w=110u l=110u m=1
XCI7  vref  vc    cap_cmim w=110u l=110u m=1
XCI8  vref  vc    cap_cmim w=110u l=110u m=1
XMK1  vc    vc    vref VSS sg13_hv_nmos w=1u l=4u ng=1 m=1   ; limits wind-up to about 1 V
XMK2  vc    vc    vref VDD sg13_hv_pmos w=1u l=4u ng=1 m=1
XCW3  vc    VSS   cparasitic C=20f

* output pair
XMOT  tail_o IB   VSS VSS sg13_hv_nmos w=60u l=8u ng=15 m=1  ; 3 IB, doubled by the output mirrors into the clamp
XMO1  ga    vc    tail_o VSS sg13_hv_nmos w=200u l=1u ng=20 m=1 ; weak inversion, gm follows IB
XMO2  gb    vref  tail_o VSS sg13_hv_nmos w=200u l=1u ng=20 m=1
XMPA  ga    ga    VDD VDD sg13_hv_pmos w=200u l=2u ng=10 m=1
XMPB  gb    gb    VDD VDD sg13_hv_pmos w=200u l=2u ng=10 m=1
XMPC  gc    gb    VDD VDD sg13_hv_pmos w=200u l=2u ng=10 m=1
XMNC  gc    gc    VSS VSS sg13_hv_nmos w=200u l=4u ng=10 m=1

* output
* With 2.3 V across one n-channel device near VDD, its drain-to-bulk current
* grew by 27 nA per volt at 15 uA and set Rout, so XMNI and XMNJ share it.
XMPO  so    ga    VDD VDD sg13_hv_pmos w=400u l=2u ng=20 m=1 ; twice XMPA, clamp 6 IB
XMPK  pk    vcp   so  VDD sg13_hv_pmos w=200u l=1u ng=10 m=1 ; small area keeps the CORR capacitance flat
XMPJ  CORR  vref  pk  VDD sg13_hv_pmos w=4u l=0.5u ng=1 m=1  ; takes the high drop when CORR is low
XMNI  CORR  vhi   nj  VSS sg13_hv_nmos w=4u l=0.5u ng=1 m=1  ; shares the high drop with XMNJ
XMNJ  nj    vref  nk  VSS sg13_hv_nmos w=4u l=0.5u ng=1 m=1
XMNK  nk    vcn   sn  VSS sg13_hv_nmos w=200u l=2u ng=10 m=1
XMNO  sn    gc    VSS VSS sg13_hv_nmos w=400u l=4u ng=20 m=1 ; twice XMNC, clamp 6 IB
XCW4  CORR  VSS   cparasitic C=10f

* cascode regulation, n side
* The loop holds sn at vlo, so XMNO keeps its drain voltage at the low edge
* and the stack no longer relies on the cascode's own output resistance.
XMRT  tr    vbp   VDD VDD sg13_hv_pmos w=2u l=8u ng=1 m=1    ; 0.5 uA
XMR1  vcn   sn    tr  VDD sg13_hv_pmos w=8u l=2u ng=1 m=1
XMR2  rd    vlo   tr  VDD sg13_hv_pmos w=8u l=2u ng=1 m=1
XMR3  rd    rd    VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMR4  vcn   rd    VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XCC1  vcn   VSS   cap_cmim w=36u l=36u m=1                   ; 2 pF, holds the gate at 1 MHz and sets the loop's pole

* cascode regulation, p side
XMQT  tq    IB    VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1    ; 0.5 uA
XMQ1  vcp   so    tq  VSS sg13_hv_nmos w=8u l=2u ng=1 m=1
XMQ2  qd    vhi   tq  VSS sg13_hv_nmos w=8u l=2u ng=1 m=1
XMQ3  qd    qd    VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMQ4  vcp   qd    VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XCC2  VDD   vcp   cap_cmim w=36u l=36u m=1

* window comparator, low edge
XMWT1 twl   vbp   VDD VDD sg13_hv_pmos w=2u l=8u ng=1 m=1    ; 0.5 uA
XMWL1 wl1   INP   twl VDD sg13_hv_pmos w=4u l=2u ng=1 m=1    ; p pair works with INP at VSS
XMWL2 wl2   vlo   twl VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMWL3 wl1   wl1   VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMWL4 wl2   wl1   VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMWL7 wl1   vbp   VDD VDD sg13_hv_pmos w=2u l=40u ng=1 m=1   ; 0.1 uA, XMWL3 never idle
XMWL5 lo_hold wl2 VSS VSS sg13_hv_nmos w=2u l=4u ng=1 m=1
XMWL6 lo_hold vbp VDD VDD sg13_hv_pmos w=1u l=8u ng=1 m=1

* window comparator, high edge
XMWT2 twh   IB    VSS VSS sg13_hv_nmos w=2u l=8u ng=1 m=1    ; 0.5 uA
XMWH1 wh1   INP   twh VSS sg13_hv_nmos w=4u l=2u ng=1 m=1    ; n pair works with INP at VDD
XMWH2 wh2   vhi   twh VSS sg13_hv_nmos w=4u l=2u ng=1 m=1
XMWH3 wh1   wh1   VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMWH4 wh2   wh1   VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMWH7 wh1   IB    VSS VSS sg13_hv_nmos w=2u l=40u ng=1 m=1   ; 0.1 uA, XMWH3 never idle
XMWH5 hi_ok wh2   VDD VDD sg13_hv_pmos w=4u l=4u ng=1 m=1
XMWH6 hi_ok IB    VSS VSS sg13_hv_nmos w=1u l=8u ng=1 m=1

* hold logic
XMG1  lo_ok lo_hold VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMG2  lo_ok lo_hold VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMG3  run_b lo_ok VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMG4  run_b hi_ok VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMG5  run_b lo_ok gn  VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMG6  gn    hi_ok VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMG7  run   run_b VDD VDD sg13_hv_pmos w=2u l=1u ng=1 m=1
XMG8  run   run_b VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
