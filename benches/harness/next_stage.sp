.subckt next_stage outp outn avss vcm
* input resistors of the next stage, 3 units each
xrp1 outp np1 avss rppd w=2u l=22.94u
xrp2 np1 np2 avss rppd w=2u l=22.94u
xrp3 np2 vcm avss rppd w=2u l=22.94u
xrn1 outn nn1 avss rppd w=2u l=22.94u
xrn2 nn1 nn2 avss rppd w=2u l=22.94u
xrn3 nn2 vcm avss rppd w=2u l=22.94u
cp outp avss 2p
cn outn avss 2p
.ends next_stage
