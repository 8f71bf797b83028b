* copied from build/extracted/topsal_stage.spice, written by signoff extract signoff/topsal_sky130.toml topsal_stage at commit 5b252e1
* topsal_stage, extracted by Magic
.subckt topsal_stage in_t in_b c out_t out_b vdd vss
X0 out_t m_t vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7308 pd=5.62 as=0.7308 ps=5.62 w=2.52 l=0.15
X1 out_b m_b vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 vdd sb_b s_b vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 m_t s_t in_t vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X4 m_b sb_b in_b vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 vdd sb_t s_t vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X6 vss c sb_b vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X7 in_b sb_t m_t vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X8 vdd c sb_t vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X9 out_b m_b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.7308 pd=5.62 as=0.7308 ps=5.62 w=2.52 l=0.15
X10 vss sb_b s_b vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X11 in_t sb_b m_b vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X12 out_t m_t vss vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X13 m_t sb_t in_t vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X14 vss sb_t s_t vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X15 m_b s_b in_b vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X16 in_b s_t m_t vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X17 vdd c sb_b vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X18 vss c sb_t vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X19 in_t s_b m_b vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 c in_b 1.837e-17
Cw1 c in_t 1.807e-17
Cw2 c out_b 7.198e-17
Cw3 c out_t 7.198e-17
Cw4 c s_b 2.39e-18
Cw5 c s_t 2.39e-18
Cw6 c sb_b 2.1968e-16
Cw7 c sb_t 2.1968e-16
Cw8 c vdd 3.2549e-16
Cw9 c vss 1.03037e-15
Cw10 in_b in_t 6.6142e-16
Cw11 in_b m_b 1.8529e-16
Cw12 in_b m_t 3.5492e-16
Cw13 in_b out_t 1.543e-17
Cw14 in_b s_b 6.496e-17
Cw15 in_b s_t 1.1968e-16
Cw16 in_b sb_b 4.684e-17
Cw17 in_b sb_t 2.9099e-16
Cw18 in_b vdd 2.9035e-16
Cw19 in_b vss 9.7291e-16
Cw20 in_t m_b 3.5492e-16
Cw21 in_t m_t 1.8529e-16
Cw22 in_t out_b 1.543e-17
Cw23 in_t s_b 1.1968e-16
Cw24 in_t s_t 6.496e-17
Cw25 in_t sb_b 2.9099e-16
Cw26 in_t sb_t 4.684e-17
Cw27 in_t vdd 2.7724e-16
Cw28 in_t vss 9.6133e-16
Cw29 m_b m_t 1.43e-18
Cw30 m_b out_b 1.8292e-16
Cw31 m_b s_b 4.9256e-16
Cw32 m_b sb_b 4.4255e-16
Cw33 m_b vdd 2.6419e-16
Cw34 m_b vss 3.8814e-16
Cw35 m_t out_t 1.8292e-16
Cw36 m_t s_t 4.9256e-16
Cw37 m_t sb_t 4.4255e-16
Cw38 m_t vdd 2.6419e-16
Cw39 m_t vss 3.8814e-16
Cw40 out_b out_t 1.429e-17
Cw41 out_b s_b 4.2161e-16
Cw42 out_b sb_b 4.4235e-16
Cw43 out_b vdd 8.1232e-16
Cw44 out_b vss 3.0544e-16
Cw45 out_t s_t 4.2161e-16
Cw46 out_t sb_t 4.4235e-16
Cw47 out_t vdd 8.1232e-16
Cw48 out_t vss 3.0544e-16
Cw49 s_b s_t 1.43e-18
Cw50 s_b sb_b 7.0196e-16
Cw51 s_b vdd 2.8289e-16
Cw52 s_b vss 4.193e-16
Cw53 s_t sb_t 7.0196e-16
Cw54 s_t vdd 2.8289e-16
Cw55 s_t vss 4.193e-16
Cw56 sb_b sb_t 3.405e-17
Cw57 sb_b vdd 5.542e-16
Cw58 sb_b vss 7.9499e-16
Cw59 sb_t vdd 5.542e-16
Cw60 sb_t vss 7.9499e-16
Cw61 vdd vss 1.21347e-14
.ends topsal_stage
