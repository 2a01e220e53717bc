* Two ideal switches: A high connects Y to VDD, A low connects Y to VSS, so the supply's energy all goes to the load
.subckt SWITCHED_LOAD VSS VDD A Y
s1 VDD Y A VSS charge
s2 Y VSS VDD A charge
.model charge sw vt=0.35 vh=0 ron=10k roff=1e12
.ends
