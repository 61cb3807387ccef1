.subckt coil P N l=1n
* Q of 12 held at 5.25 GHz
L1 P loss {l}
R1 loss N {2*3.14159265*5.25e9*l/12}
.ends coil
