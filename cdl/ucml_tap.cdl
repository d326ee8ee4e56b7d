* ucml_tap
.SUBCKT ucml_tap VBN VDD VSS
* substrate tie on VSS, rails and bias track only
.ENDS
