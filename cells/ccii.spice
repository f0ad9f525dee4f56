* ---------------------------------------------------------------------------
* ccii.spice    CCII+ with rail-to-rail Y and class-AB X
* ---------------------------------------------------------------------------
.subckt ccii Y X XS Z IB VDD VSS

* bias reference
XMB1  IB    IB    VSS   VSS sg13_hv_nmos w=10u  l=2u   ng=1  m=1   ; 20 uA diode, 5 uA in the 1 MHz range
XMB2  PB    IB    VSS   VSS sg13_hv_nmos w=5u   l=2u   ng=1  m=1
XMB3  PB    PB    VDD   VDD sg13_hv_pmos w=20u  l=2u   ng=1  m=1   ; low Vdsat for the tail mirror

* cascode gate references
XMB4  NCB   PB    VDD   VDD sg13_hv_pmos w=10u  l=2u   ng=1  m=1
XMB5  NCB   NCB   VSS   VSS sg13_hv_nmos w=0.75u l=2u  ng=1  m=1   ; sinks keep 0.25 V
XMB6  PCB   IB    VSS   VSS sg13_hv_nmos w=2.5u l=2u   ng=1  m=1
XMB7  PCB   PCB   VDD   VDD sg13_hv_pmos w=1.5u l=2u   ng=1  m=1

* pair handover level
XMB8  SWB   IB    VSS   VSS sg13_hv_nmos w=2.5u l=2u   ng=1  m=1
XMB9  SWM   SWM   VDD   VDD sg13_hv_pmos w=120u l=1u   ng=6  m=1   ; handover 2.1 V at tt, tail saturated at every corner
XMB10 SWB   SWB   SWM   SWM sg13_hv_pmos w=120u l=1u   ng=6  m=1

* class-AB references
XMB11 ABN   PB    VDD   VDD sg13_hv_pmos w=10u  l=2u   ng=1  m=1
XMB12 ABN   ABN   ABNM  VSS sg13_hv_nmos w=1u   l=0.5u ng=1  m=1   ; density of MABN
XMB13 ABNM  ABNM  VSS   VSS sg13_hv_nmos w=5.3u l=0.45u ng=2 m=1   ; output nmos / 24
XMB14 ABP   IB    VSS   VSS sg13_hv_nmos w=2.5u l=2u   ng=1  m=1
XMB15 ABP   ABP   ABPM  VDD sg13_hv_pmos w=2.5u l=0.5u ng=1  m=1   ; density of MABP
XMB16 ABPM  ABPM  VDD   VDD sg13_hv_pmos w=16u  l=0.4u ng=2  m=1   ; output pmos / 24

* output cascode references
XMB17 NCO   PB    VDD   VDD sg13_hv_pmos w=10u  l=2u   ng=1  m=1
XMB18 NCO   NCO   NCM   VSS sg13_hv_nmos w=4u   l=1u   ng=1  m=1   ; density of MNOC
XMB21 NCM   NCO   VSS   VSS sg13_hv_nmos w=1.5u l=1u   ng=1  m=1   ; 0.17 V across the output nmos
XMB19 PCO   IB    VSS   VSS sg13_hv_nmos w=2.5u l=2u   ng=1  m=1
XMB20 PCO   PCO   PCM   VDD sg13_hv_pmos w=12u  l=0.8u ng=1  m=1   ; density of MPOC
XMB22 PCM   PCO   VDD   VDD sg13_hv_pmos w=4u   l=0.8u ng=1  m=1   ; 0.15 V across the output pmos

* p input pair
XMPT  TP    PB    VDD   VDD sg13_hv_pmos w=80u  l=2u   ng=8  m=1   ; 40 uA tail
XMP1  FNR   Y     TP    VDD sg13_hv_pmos w=120u l=0.5u ng=12 m=1   ; weak inversion for gm, well on VDD keeps Y load flat
XMP2  FNL   XS    TP    VDD sg13_hv_pmos w=120u l=0.5u ng=12 m=1

* tail current switch
XMSW  SWD   SWB   TP    VDD sg13_hv_pmos w=40u  l=0.5u ng=4  m=1   ; same well as the pair
XMSD  SWD   SWD   VSS   VSS sg13_hv_nmos w=20u  l=4u   ng=1  m=1   ; long mirrors hold the idle current at the handover
XMNT  TN    SWD   VSS   VSS sg13_hv_nmos w=18u  l=4u   ng=1  m=1   ; n pair gets 0.9 of the tail, matches the p pair gm
XMSC  SWP   SWD   VSS   VSS sg13_hv_nmos w=20u  l=4u   ng=1  m=1   ; diverted tail returns to the folds
XMSP  SWP   SWP   VDD   VDD sg13_hv_pmos w=40u  l=4u   ng=2  m=1
XMSL  FNL   SWP   VDD   VDD sg13_hv_pmos w=19.6u l=4u  ng=1  m=1   ; 2 % short of half, trims out the mirror error
XMSR  FNR   SWP   VDD   VDD sg13_hv_pmos w=19.6u l=4u  ng=1  m=1

* n input pair
XMN1  FPR   Y     TN    VSS sg13_hv_nmos w=48u  l=0.8u ng=6  m=1   ; 38 um2 for offset
XMN2  FPL   XS    TN    VSS sg13_hv_nmos w=48u  l=0.8u ng=6  m=1

* folded summing stage
XMP3  FPL   DLT   VDD   VDD sg13_hv_pmos w=40u  l=1u   ng=4  m=1
XMP4  FPR   DLT   VDD   VDD sg13_hv_pmos w=40u  l=1u   ng=4  m=1
XMPC3 DLT   PCB   FPL   VDD sg13_hv_pmos w=20u  l=0.5u ng=2  m=1
XMPC4 GP    PCB   FPR   VDD sg13_hv_pmos w=20u  l=0.5u ng=2  m=1
XMN3  FNL   IB    VSS   VSS sg13_hv_nmos w=20u  l=2u   ng=2  m=1   ; 40 uA sinks
XMN4  FNR   IB    VSS   VSS sg13_hv_nmos w=20u  l=2u   ng=2  m=1
XMNC3 DLB   NCB   FNL   VSS sg13_hv_nmos w=10u  l=0.5u ng=1  m=1
XMNC4 GN    NCB   FNR   VSS sg13_hv_nmos w=10u  l=0.5u ng=1  m=1

* floating current source
XMFP  DLB   ABP   DLT   VDD sg13_hv_pmos w=5u   l=0.5u ng=1  m=1
XMFN  DLT   ABN   DLB   VSS sg13_hv_nmos w=2u   l=0.5u ng=1  m=1

* class-AB control
XMABP GN    ABP   GP    VDD sg13_hv_pmos w=5u   l=0.5u ng=1  m=1
XMABN GP    ABN   GN    VSS sg13_hv_nmos w=2u   l=0.5u ng=1  m=1

* X output pair
XMPO  XPI   GP    VDD   VDD sg13_hv_pmos w=384u l=0.4u ng=32 m=1   ; 135 uA idle, 2 mS
XMPOC X     PCO   XPI   VDD sg13_hv_pmos w=576u l=0.8u ng=48 m=1   ; low Vdsat, long for Z output resistance
XMNOC X     NCO   XNI   VSS sg13_hv_nmos w=256u l=1u   ng=16 m=1
XMNO  XNI   GN    VSS   VSS sg13_hv_nmos w=128u l=0.45u ng=16 m=1  ; 135 uA idle, 2 mS

* Z replica pair
XMPZ  ZPI   GP    VDD   VDD sg13_hv_pmos w=384u l=0.4u ng=32 m=1
XMPZC Z     PCO   ZPI   VDD sg13_hv_pmos w=576u l=0.8u ng=48 m=1
XMNZC Z     NCO   ZNI   VSS sg13_hv_nmos w=256u l=1u   ng=16 m=1
XMNZ  ZNI   GN    VSS   VSS sg13_hv_nmos w=128u l=0.45u ng=16 m=1

* Miller compensation
XCCP  X     CPX   cap_cmim w=30u l=30u m=1                           ; 1.35 pF, its current is copied into Z
XCCN  X     CNX   cap_cmim w=30u l=30u m=1
XRZP  CPX   ABP   GP    VDD sg13_hv_pmos w=48u  l=0.5u ng=4  m=1   ; zero resistor tracks 1/gm of the output pair
XRZN  CNX   ABN   GN    VSS sg13_hv_nmos w=20u  l=0.5u ng=2  m=1

.ends
