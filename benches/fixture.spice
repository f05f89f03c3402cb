* Open-loop fixture of the ac and noise benches and of the grid's (design review DR1): included, not a deck.
* vout is held at vcm at DC only by 1 TH to vinn; vinn is held at AC ground by 1 F to the vcm source; vinp is
* driven about vcm by Vp (ac 1), and vout is loaded with cload. Needs the parameters vcm and cload.
Vcm vcm 0 {vcm}
Vp vinp vcm dc 0 ac 1
Lfb vout vinn 1T
Cfb vinn vcm 1
Cl vout 0 {cload}
