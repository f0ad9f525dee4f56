* ---------------------------------------------------------------------------
* ccii.spice    CCII+ with rail-to-rail Y and class-AB X
* ---------------------------------------------------------------------------
.subckt ccii Y X XS Z IB VDD VSS

* bias reference
XMB1  IB    IB    VSS   VSS sg13_hv_nmos w=10u  l=2u   ng=1  m=1   ; 20 uA diode, 5 uA in the 1 MHz range
XMB2  PB    IB    VSS   VSS sg13_hv_nmos w=5u   l=2u   ng=1  m=1
XMB3  PB    PB    VDD   VDD sg13_hv_pmos w=10u  l=2u   ng=1  m=1

* cascode gate references
XMB4  NCB   PB    VDD   VDD sg13_hv_pmos w=5u   l=2u   ng=1  m=1
XMB5  NCB   NCB   VSS   VSS sg13_hv_nmos w=0.75u l=2u  ng=1  m=1   ; sinks keep 0.25 V
XMB6  PCB   IB    VSS   VSS sg13_hv_nmos w=2.5u l=2u   ng=1  m=1
XMB7  PCB   PCB   VDD   VDD sg13_hv_pmos w=1.5u l=2u   ng=1  m=1

* pair handover level
XMB8  SWB   PB    VDD   VDD sg13_hv_pmos w=5u   l=2u   ng=1  m=1
XMB9  SWB   SWB   SWM   VSS sg13_hv_nmos w=2.5u l=2u   ng=1  m=1   ; two diodes put the handover near 1.9 V
XMB10 SWM   SWM   VSS   VSS sg13_hv_nmos w=10u  l=1u   ng=1  m=1

* class-AB references
XMB11 ABN   PB    VDD   VDD sg13_hv_pmos w=5u   l=2u   ng=1  m=1
XMB12 ABN   ABN   ABNM  VSS sg13_hv_nmos w=1u   l=0.5u ng=1  m=1   ; density of MABN
XMB13 ABNM  ABNM  VSS   VSS sg13_hv_nmos w=4u   l=0.5u ng=2  m=1   ; output nmos / 20
XMB14 ABP   IB    VSS   VSS sg13_hv_nmos w=2.5u l=2u   ng=1  m=1
XMB15 ABP   ABP   ABPM  VDD sg13_hv_pmos w=2.5u l=0.5u ng=1  m=1   ; density of MABP
XMB16 ABPM  ABPM  VDD   VDD sg13_hv_pmos w=10u  l=0.5u ng=2  m=1   ; output pmos / 20

* output cascode references
XMB17 NCO   PB    VDD   VDD sg13_hv_pmos w=5u   l=2u   ng=1  m=1
XMB18 NCO   NCO   VSS   VSS sg13_hv_nmos w=0.6u l=1u   ng=1  m=1   ; 0.2 V across the output nmos
XMB19 PCO   IB    VSS   VSS sg13_hv_nmos w=2.5u l=2u   ng=1  m=1
XMB20 PCO   PCO   VDD   VDD sg13_hv_pmos w=1.5u l=1u   ng=1  m=1   ; 0.2 V across the output pmos

* p input pair
XMPT  TP    PB    VDD   VDD sg13_hv_pmos w=40u  l=2u   ng=4  m=1   ; 40 uA tail
XMP1  FNR   Y     TP    TP  sg13_hv_pmos w=40u  l=0.5u ng=4  m=1   ; 20 um2 keeps Y under 50 fF
XMP2  FNL   XS    TP    TP  sg13_hv_pmos w=40u  l=0.5u ng=4  m=1

* tail current switch
XMSW  SWD   SWB   TP    TP  sg13_hv_pmos w=40u  l=0.5u ng=4  m=1
XMSD  SWD   SWD   VSS   VSS sg13_hv_nmos w=10u  l=2u   ng=1  m=1
XMNT  TN    SWD   VSS   VSS sg13_hv_nmos w=10u  l=2u   ng=1  m=1
XMSC  SWP   SWD   VSS   VSS sg13_hv_nmos w=10u  l=2u   ng=1  m=1   ; diverted tail returns to the folds
XMSP  SWP   SWP   VDD   VDD sg13_hv_pmos w=20u  l=2u   ng=2  m=1
XMSL  FNL   SWP   VDD   VDD sg13_hv_pmos w=10u  l=2u   ng=1  m=1   ; keeps the class-AB branch current fixed
XMSR  FNR   SWP   VDD   VDD sg13_hv_pmos w=10u  l=2u   ng=1  m=1

* n input pair
XMN1  FPR   Y     TN    VSS sg13_hv_nmos w=16u  l=0.5u ng=2  m=1
XMN2  FPL   XS    TN    VSS sg13_hv_nmos w=16u  l=0.5u ng=2  m=1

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
XMPO  XPI   GP    VDD   VDD sg13_hv_pmos w=200u l=0.5u ng=20 m=1   ; 100 uA idle, wide for gm/Id near 12
XMPOC X     PCO   XPI   VDD sg13_hv_pmos w=200u l=0.5u ng=20 m=1   ; cascode makes X and Z copy alike
XMNOC X     NCO   XNI   VSS sg13_hv_nmos w=80u  l=0.5u ng=8  m=1
XMNO  XNI   GN    VSS   VSS sg13_hv_nmos w=80u  l=0.5u ng=8  m=1

* Z replica pair
XMPZ  ZPI   GP    VDD   VDD sg13_hv_pmos w=200u l=0.5u ng=20 m=1
XMPZC Z     PCO   ZPI   VDD sg13_hv_pmos w=200u l=0.5u ng=20 m=1
XMNZC Z     NCO   ZNI   VSS sg13_hv_nmos w=80u  l=0.5u ng=8  m=1
XMNZ  ZNI   GN    VSS   VSS sg13_hv_nmos w=80u  l=0.5u ng=8  m=1

* Miller compensation
XCCP  GP    CPX   cap_cmim w=26u l=26u m=1                           ; 1.0 pF, its current is copied into Z
XCCN  GN    CNX   cap_cmim w=26u l=26u m=1
XRZP  CPX   X     VSS rppd w=1u l=19u m=1 b=0                        ; 5 kOhm zero holds 45 deg into 12 pF
XRZN  CNX   X     VSS rppd w=1u l=19u m=1 b=0

* wire loads
XCW1  GP    VSS   cparasitic C=30f
XCW2  GN    VSS   cparasitic C=30f
XCW3  X     VSS   cparasitic C=20f
XCW4  Z     VSS   cparasitic C=20f
XCW5  Y     VSS   cparasitic C=10f
.ends
