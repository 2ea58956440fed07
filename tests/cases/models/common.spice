* a file that two sections include
.param common_width = 1
