* two node pairs and two banks with known wiring capacitance
.subckt resonator v1p v1n v2p v2n vdd vss
C1 v1p vss 100f
C2 v1n vss 1e-13
C3 v1p vdd 10f
C4 vdd v1n 10f
C5 v1p xgf_dn 2f
C6 v1n xgf_dp 2.5f
C7 v1p v1n 30f
C8 v2p vss 150f
C9 v2n vss 150.2f
C10 v2p xqenh_qa 0.7f
C11 v2n xqenh_qb 0.3f
C12 v2p v1n 0.4f
C13 v2n v1p 0.4f
C14 v2p vdd 1.1f
+ m=1
C15 v2n vdd 0.8f
C16 xbank1_d0p vss 1f
C17 xbank1_d0n vss 1f
C18 xbank1_d1p vss 2f
C19 xbank1_d1n vss 2f
C20 xbank1_d2p vss 4f
C21 xbank1_d2n vss 4f
C22 xbank1_d3p vss 8f
C23 xbank1_d3n vss 8f
C24 xbank1_d4p vss 16f
C25 xbank1_d4n vss 16f
C26 xbank1_d5p vss 32f
C27 xbank1_d5n vss 32f
C28 xbank1_d6p vss 64f
C29 xbank1_d6n vss 64f
C30 xbank1_d7p vss 128f
C31 xbank1_d7n vss 128f
C32 xbank2_d0p vss 1f
C33 xbank2_d0n vss 1f
C34 xbank2_d1p vss 2f
C35 xbank2_d1n vss 2f
C36 xbank2_d2p vss 4f
C37 xbank2_d2n vss 4f
C38 xbank2_d3p vss 8f
C39 xbank2_d3n vss 8f
C40 xbank2_d4p vss 16f
C41 xbank2_d4n vss 16f
C42 xbank2_d5p vss 32f
C43 xbank2_d5n vss 32f
C44 xbank2_d6p vss 64f
C45 xbank2_d6n vss 64f
C46 xbank2_d7p vss 128f
C47 xbank2_d7n vss 128f
C48 xbank1_d7p vdd 0.25f
X1 xbank1_d0p v1p sky130_fd_pr__cap_mim_m3_1 l=2.06 w=2.06
.ends
