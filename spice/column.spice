* missca column: input network, comparator and level shifter
.subckt column PIX RAMP VREF VBP VBPC VCL AZ CMP_L VDDA GNDA VDDL GNDL PLATE_SUPPLY_N PLATE_REFERENCE_N
* an even column ties PLATE_SUPPLY_N to VDDA and PLATE_REFERENCE_N to GNDA, so its plate stays on VREF
xinput PIX RAMP VREF inp inn VDDA PLATE_SUPPLY_N PLATE_REFERENCE_N input_network
* stage 2 shares the column supplies; the comparator brings them out apart for its own bench
xcomparator inp inn AZ VBP VBPC VCL out VDDA GNDA VDDA GNDA comparator
xshifter out CMP_L VDDL GNDL level_shifter
.ends column
