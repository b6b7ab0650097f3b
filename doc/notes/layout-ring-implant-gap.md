# Guard-ring tap too close to the input row

The first input-row guard ring put its p+ tap 0.26 um below the n-diffusion of the W 4 um fingers. Magic grows the n+ implant around the fingers and the p+ implant around the tap by 0.125 um each, which left a 0.01 um sliver between the two implants. Magic's full rules on the written GDS then reported 134 errors along the bottom edge of the fingers: "nFET cannot abut P-diffusion (diff/tap.3)" and "Diffusion spacing < 0.27um (diff/tap.3)".

The ring's bottom side was moved down so that the tap sits 0.34 um from the diffusion, the distance that the kit's own device generator leaves to its guard ring, and the sources now run 0.08 um further down to reach it. Every ring in the cell keeps at least that distance, and both Magic and the kit's KLayout deck report no error.
