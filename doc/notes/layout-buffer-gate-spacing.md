# Buffer gate pads against the top ring

When the buffer rows were rewritten with heights measured from the mirror row, the NMOS gate pads were placed 5.58 um above it instead of 5.585 um. Their metal 1 then came within 0.135 um of the top ring's metal 1, and Magic reported 16 "Metal1 spacing < 0.14um (met1.2)" errors. The PMOS gate pads had the same 5 nm slip. Both offsets were restored to the values that the absolute coordinates had, and the spacing is back at 0.14 um.
