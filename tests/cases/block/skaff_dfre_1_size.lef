# The size of skaff_dfre_1 when its planted case was written (20 sites: 9.60 x 7.56 um): the case
# keeps its meaning whatever the drawn cell's LEF later says.
MACRO skaff_dfre_1
  CLASS CORE ;
  SIZE 9.60 BY 7.56 ;
END skaff_dfre_1
