# unit: the drawn core's wiring moved the A and B units apart

- Symptom: the first drawn core (every net on its own metal3 track, unit nets at the top of the channel)
  read unit 13.9 % at tt on the extracted netlist against 2.11 % on the schematic, A-side units 15.1 fC
  and B-side ones 17.0 fC. With the unit nets on the lowest tracks it read 2.79 %, and with the switches
  moved beside the axis 4.31 %.
- Cause: (1) each diffusion strip rose on its own metal2 riser up to 80 um to its track, and the risers of
  a switch's two sides coupled 14-20 fF across every switch. (2) The mirrored devices took their strips
  in the order drawn, so a switch's gate riser stood next to the strip on a but next to the one on o2, and
  a and b coupled differently to the enables (a-ha 0.68 fF, b-hb 0.19 fF), whose edges swing 3.3 V.
  Runs of the extracted netlist with capacitors removed showed it: without those on a and b the spread fell
  to 2.14 %, without those to vss or to the amplifiers' inner nodes alone it stayed above 4.2 %.
- Fix: unit nets on the lowest tracks at a 2 um pitch, each A-side net on one track with its B-side image,
  mirrored devices take their strips from the mirrored end, and gate risers stand 2 um clear of the strips.
  The drawn core read 1.47 % at tt (7a9af5d). What is left is the transfer (1.57 %, as on the schematic) and
  received charges 1.5 % lower on the A side.
