# a LEF macro's size line, for the area test
MACRO sarco_b__inv_1
  SIZE 1.380 BY 4.080 ;
END sarco_b__inv_1
