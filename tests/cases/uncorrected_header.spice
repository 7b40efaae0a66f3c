* corner header of a known answer
.param hcg=1
