** the earlier hand-sized design of commit c6698fa, signed off until the sizing tool designed the block; kept as a second design for the tool's proof and corner table
.subckt miller_opamp INP INN OUT VDD VSS
*.PININFO INP:I INN:I OUT:O VDD:B VSS:B
XMP1 nbias pbias VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMP2 pbias pbias VDD VDD sg13_hv_pmos w=4u l=2u ng=1 m=1
XMN1 nbias nbias VSS VSS sg13_hv_nmos w=8u l=2u ng=2 m=1
XMN2 pbias nbias src VSS sg13_hv_nmos w=32u l=2u ng=8 m=1
XRB src VSS VSS rppd w=1u l=65u m=1 b=0
XMS3 su VSS VDD VDD sg13_hv_pmos w=0.5u l=30u ng=1 m=1
XMS2 su nbias VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XMS1 pbias su VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
XMP3 tail pbias VDD VDD sg13_hv_pmos w=16u l=2u ng=4 m=1
XMP4 mir INN tail tail sg13_hv_pmos w=30u l=2.5u ng=8 m=1
XMP5 n1 INP tail tail sg13_hv_pmos w=30u l=2.5u ng=8 m=1
XMN3 mir mir VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMN4 n1 mir VSS VSS sg13_hv_nmos w=4u l=10u ng=1 m=1
XMP6 OUT pbias VDD VDD sg13_hv_pmos w=72u l=2u ng=18 m=1
XMN5 OUT n1 VSS VSS sg13_hv_nmos w=20u l=1u ng=4 m=1
XCC cz n1 cap_cmim w=40u l=40u m=1
XRZ cz OUT VSS rppd w=1u l=20u m=1 b=0
.ends
