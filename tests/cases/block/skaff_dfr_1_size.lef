# The size of skaff_dfr_1 when the planted DEFs were written (8.16 x 7.56 um): the cases keep
# their meaning whatever the drawn cell's LEF later says.
MACRO skaff_dfr_1
  CLASS CORE ;
  SIZE 8.16 BY 7.56 ;
END skaff_dfr_1
