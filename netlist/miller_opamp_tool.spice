** written by bin/dewmoc size from designs/miller_opamp.design; regenerate it, do not edit
.subckt miller_opamp INP INN OUT VDD VSS
*.PININFO INP:I INN:I OUT:O VDD:B VSS:B
XMP1 nbias pbias VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMP2 pbias pbias VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMN1 nbias nbias VSS VSS sg13_hv_nmos w=8u l=2u ng=2 m=1
XMN2 pbias nbias src VSS sg13_hv_nmos w=32u l=2u ng=8 m=1
XRB src VSS VSS rppd w=1u l=107.3u m=1 b=0
XMS3 su VSS VDD VDD sg13_hv_pmos w=0.5u l=30u ng=1 m=1
XMS2 su nbias VSS VSS sg13_hv_nmos w=8u l=1u ng=1 m=1
XMS1 pbias su VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMP3 tail pbias VDD VDD sg13_hv_pmos w=20u l=2u ng=5 m=1
XMP4 mir INN tail tail sg13_hv_pmos w=60.64u l=2.5u ng=16 m=1
XMP5 n1 INP tail tail sg13_hv_pmos w=60.64u l=2.5u ng=16 m=1
XMN3 mir mir VSS VSS sg13_hv_nmos w=13.4u l=4u ng=4 m=1
XMN4 n1 mir VSS VSS sg13_hv_nmos w=13.4u l=4u ng=4 m=1
XMP6 OUT pbias VDD VDD sg13_hv_pmos w=80u l=2u ng=20 m=1
XMN5 OUT n1 VSS VSS sg13_hv_nmos w=31.6u l=1u ng=8 m=1
XCC cz n1 cap_cmim w=41.45u l=41.45u m=1
XRZ cz OUT VSS rppd w=1u l=33.46u m=1 b=0
.ends
