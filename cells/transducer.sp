.subckt transducer in vcm sink fast fastb ib vcasn vcasp vdd vss
xamp in src ga ib vdd vss transducer_amp
xpath ga src sink vcm fast fastb vcasn vcasp vdd vss transducer_path
.ends transducer
