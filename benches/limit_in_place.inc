* well limit in place on the forced C1, as in the loop
xlimit C1 UPOK NBIAS PBIAS VDDA 0 well_limit
