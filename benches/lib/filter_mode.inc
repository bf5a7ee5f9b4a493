* TEST MODE OFF
VTM tm_src 0 0
RTM tm_src tm 1k
VPH ph_src 0 0
RPH ph_src ph 1k
VHO hold_src 0 0
RHO hold_src hold 1k
VCE cen_src 0 0
RCE cen_src cen 1k
CCMPO cmpo 0 5f
CREADY ready 0 5f
