* output pads and bond wires from the IP's pins (pad_p, pad_n) to the board (rfout_p, rfout_n)
* 100 fF a pad to the substrate, and 1 nH with 0.1 ohm a wire, as stated in the design notes
Cpadp pad_p 0 100f
Lbondp pad_p bondp 1n
Rbondp bondp rfout_p 0.1
Cpadn pad_n 0 100f
Lbondn pad_n bondn 1n
Rbondn bondn rfout_n 0.1
