# N+ implant written over the PWR taps

The kit's KLayout deck reported 53 "nsdm.1: min. nsdm spacing 0.38 um" errors, one beside each PWR strap in the bands and the spine. Magic had written an n+ implant rectangle exactly over each p-tap strap, 0.15 um from the implant of the discharge or tap device next to it. Magic's own rules passed.

The deep n-well's n-well ring was drawn by painting n-well over each well rectangle grown by 0.4 um and erasing it from the rectangle shrunk by 1.03 um. Painting n-well over the straps, which were already drawn, changed them in Magic's database, and erasing the n-well did not change them back, so they were written with both implants. In a test cell with the same strap and device but no n-well ring the strap came out with p+ implant only.

The ring is now painted edge by edge, from the outline moved 0.4 um out to the outline moved 1.03 um in, and never covers the inside of the well. Both decks pass.
