* Two Rf lines of ten rhigh units with geometric inner names, as an extraction writes them.
.subckt wimshunt_core inp inn j1 j2 outp outn avdd vss
xina ina j1 vss rhigh l=0.17783m w=2.5u b=0
xinb inb j2 vss rhigh l=0.17783m w=2.5u b=0
xa1 ra la1 vss rhigh l=0.17783m w=2.5u b=0
xa2 la1 la2 vss rhigh l=0.17783m w=2.5u b=0
xa3 la2 la3 vss rhigh l=0.17783m w=2.5u b=0
xa4 la3 la4 vss rhigh l=0.17783m w=2.5u b=0
xa5 la4 la5 vss rhigh l=0.17783m w=2.5u b=0
xa6 la5 la6 vss rhigh l=0.17783m w=2.5u b=0
xa7 la6 la7 vss rhigh l=0.17783m w=2.5u b=0
xa8 la7 la8 vss rhigh l=0.17783m w=2.5u b=0
xa9 la8 la9 vss rhigh l=0.17783m w=2.5u b=0
xa10 la9 fa vss rhigh l=0.17783m w=2.5u b=0
xb10 fb lb9 vss rhigh l=0.17783m w=2.5u b=0
xb4 lb4 lb3 vss rhigh l=0.17783m w=2.5u b=0
xb1 lb1 rb vss rhigh l=0.17783m w=2.5u b=0
xb8 lb8 lb7 vss rhigh l=0.17783m w=2.5u b=0
xb6 lb6 lb5 vss rhigh l=0.17783m w=2.5u b=0
xb2 lb2 lb1 vss rhigh l=0.17783m w=2.5u b=0
xb9 lb9 lb8 vss rhigh l=0.17783m w=2.5u b=0
xb3 lb3 lb2 vss rhigh l=0.17783m w=2.5u b=0
xb7 lb7 lb6 vss rhigh l=0.17783m w=2.5u b=0
xb5 lb5 lb4 vss rhigh l=0.17783m w=2.5u b=0
xrep j1 avdd ra vss sg13_hv_nmos w=9.53u l=0.45u
xbridge j1 fa cap_cmim w=7.3u l=7.3u
.ends wimshunt_core
