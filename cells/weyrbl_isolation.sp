* weyrbl output isolation

.subckt weyrbl_isolation QB0 QB1 QB2 QB3 QB4 QB5 QB6 QB7 QB8 QB9 QB10 QB11 QB12 QB13 QB14 QB15 ISO Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

xnor0 QB0 ISO Q0 VDD VSS weyrbl_nor2
xnor1 QB1 ISO Q1 VDD VSS weyrbl_nor2
xnor2 QB2 ISO Q2 VDD VSS weyrbl_nor2
xnor3 QB3 ISO Q3 VDD VSS weyrbl_nor2
xnor4 QB4 ISO Q4 VDD VSS weyrbl_nor2
xnor5 QB5 ISO Q5 VDD VSS weyrbl_nor2
xnor6 QB6 ISO Q6 VDD VSS weyrbl_nor2
xnor7 QB7 ISO Q7 VDD VSS weyrbl_nor2
xnor8 QB8 ISO Q8 VDD VSS weyrbl_nor2
xnor9 QB9 ISO Q9 VDD VSS weyrbl_nor2
xnor10 QB10 ISO Q10 VDD VSS weyrbl_nor2
xnor11 QB11 ISO Q11 VDD VSS weyrbl_nor2
xnor12 QB12 ISO Q12 VDD VSS weyrbl_nor2
xnor13 QB13 ISO Q13 VDD VSS weyrbl_nor2
xnor14 QB14 ISO Q14 VDD VSS weyrbl_nor2
xnor15 QB15 ISO Q15 VDD VSS weyrbl_nor2

.ends weyrbl_isolation
