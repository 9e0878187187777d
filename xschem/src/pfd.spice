.subckt pfd REF FB INIT HOLD FUP LOCK UP UPB DN DNB VDDD VSS
* --- REF flop (U) ---
XMU1 REFB REF VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ; input inverter, minimum-ish
XMU2 REFB REF VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; p twice n
XMU3 SAU REFB nu3 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ; NAND2 arm-set (REF low, RSTB high)
XMU4 nu3 RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ; stacked n wider
XMU5 SAU REFB VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; parallel p
XMU6 SAU RSTB VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; parallel p
XMU7 AU SAU nu7 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ; latch A: AU = NAND(SAU, ABU)
XMU8 nu7 ABU VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ; latch A
XMU9 AU SAU VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; latch A
XMU10 AU ABU VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; latch A
XMU11 ABU RSTB nu11 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ; latch A: ABU = NAND(RSTB, AU)
XMU12 nu11 AU VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ; latch A
XMU13 ABU RSTB VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; latch A
XMU14 ABU AU VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; latch A
XMU15 SQU REF nu15 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ; NAND3 set Q on REF rising: the speed path, wider
XMU16 nu15 AU nu16 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ; NAND3
XMU17 nu16 RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ; NAND3, RSTB in it makes reset dominant
XMU18 SQU REF VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; NAND3 p
XMU19 SQU AU VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; NAND3 p
XMU20 SQU RSTB VDDD VDDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ; SQU up fast on reset
XMU21 QU SQU nu21 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 ; clears QU through its wire
XMU22 nu21 QBU VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 ; as XMU21
XMU23 QU SQU VDDD VDDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ; full QU swing before the reset
XMU24 QU QBU VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; latch Q
XMU25 QBU RSTB nu25 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ; latch Q: QBU = NAND(RSTB, QU)
XMU26 nu25 QU VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ; latch Q
XMU27 QBU RSTB VDDD VDDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ; latch Q, fast on reset
XMU28 QBU QU VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; latch Q
* --- FB flop (D), the same ---
XMD1 FBB FB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ; as REF flop
XMD2 FBB FB VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; as REF flop
XMD3 SAD FBB nd3 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ; as REF flop
XMD4 nd3 RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ; as REF flop
XMD5 SAD FBB VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; as REF flop
XMD6 SAD RSTB VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; as REF flop
XMD7 AD SAD nd7 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ; as REF flop
XMD8 nd7 ABD VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ; as REF flop
XMD9 AD SAD VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; as REF flop
XMD10 AD ABD VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; as REF flop
XMD11 ABD RSTB nd11 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ; as REF flop
XMD12 nd11 AD VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ; as REF flop
XMD13 ABD RSTB VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; as REF flop
XMD14 ABD AD VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; as REF flop
XMD15 SQD FB nd15 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ; as REF flop
XMD16 nd15 AD nd16 VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ; as REF flop
XMD17 nd16 RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=1.2 L=0.15 ; as REF flop
XMD18 SQD FB VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; as REF flop
XMD19 SQD AD VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; as REF flop
XMD20 SQD RSTB VDDD VDDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ; as REF flop
XMD21 QD SQD nd21 VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 ; as REF flop
XMD22 nd21 QBD VSS VSS sky130_fd_pr__nfet_01v8 W=4.5 L=0.15 ; as REF flop
XMD23 QD SQD VDDD VDDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ; as REF flop
XMD24 QD QBD VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; as REF flop
XMD25 QBD RSTB nd25 VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ; as REF flop
XMD26 nd25 QD VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ; as REF flop
XMD27 QBD RSTB VDDD VDDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ; as REF flop
XMD28 QBD QD VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.7 L=0.15 ; as REF flop
* --- reset: AOI211 ---
XMR1 RSTB QU nr1 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ; QU top, QD bottom
XMR2 nr1 QD VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ; series n, as XMR1
XMR9 RSTB QD nr9 VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ; mirrored stack: UP and DN match
XMR10 nr9 QU VSS VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 ; mirrored stack
XMR3 RSTB INIT VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ; INIT clears
XMR4 RSTB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ; HOLD clears
XMR5 nr5 INIT VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ; three-high p stack: release is not timed
XMR6 nr6 HOLD nr5 VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ; p stack
XMR7 RSTB QU nr6 VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ; p stack, QU or QD
XMR8 RSTB QD nr6 VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ; p stack, QU or QD
* --- output gating ---
XMG1 XB INIT ng1 VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; XB = NOR(INIT, HOLD)
XMG2 ng1 HOLD VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; NOR p stack
XMG3 XB INIT VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; NOR n; W=1 drives XB's wire and the OAI
XMG4 XB HOLD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; NOR n
XMG5 DKB FUP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; DKB = NOR(FUP, SLIP), as XB; W=1: DN stops soon after SLIP
XMG6 DKB SLIP ng6 VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; NOR p stack, as XMG1
XMG19 ng6 FUP VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; NOR p stack, as XMG2
XMG20 DKB SLIP VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; NOR n, as XMG4
XMG7 UPI QU ng7 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ; UPI = OAI21(QU or FUP, XB); falls to its rail
XMG8 UPI FUP ng7 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ; OAI21 n
XMG9 ng7 XB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ; OAI21 n, INIT/HOLD kill FUP too
XMG10 ng10 FUP VDDD VDDD sky130_fd_pr__pfet_01v8 W=5.35 L=0.15 ; OAI21 p stack
XMG11 UPI QU ng10 VDDD sky130_fd_pr__pfet_01v8 W=5.35 L=0.15 ; OAI21 p stack; sets the overlap's end
XMG12 UPI XB VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ; OAI21 p; W=2 raises UPI when XB falls
XMG13 DNI QD ng13 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ; DNI = OAI21(QD or 0, DKB): same gate as UPI
XMG14 DNI VSS ng13 VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ; dummy, matches XMG8
XMG15 ng13 DKB VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ; OAI21 n, FUP or SLIP kills DN
XMG16 ng16 VSS VDDD VDDD sky130_fd_pr__pfet_01v8 W=5.35 L=0.15 ; dummy, always on, matches XMG10
XMG17 DNI QD ng16 VDDD sky130_fd_pr__pfet_01v8 W=5.35 L=0.15 ; OAI21 p stack
XMG18 DNI DKB VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ; OAI21 p; W=2: DN stops soon after a slip
* --- slip flop: DN's flop still set at an FB edge = no REF edge since the last one ---
XMS1 sq1 QD VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; QD's one added load, minimum
XMS2 sq1 QD VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ; minimum; sq1 high clears SLIP
XMS3 SD sq1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 ; long L: SD lags QD, hold margin at FB's edge
XMS4 SD sq1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 ; long L, as XMS3
XMS5 CKB FB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; FB's one added load, minimum
XMS6 CKB FB VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ; minimum
XMS7 CK CKB VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; clock; W=1 drives CK's wire
XMS8 CK CKB VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; clock, minimum
XMS9 SM CKB SD VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; master pass gate, open while FB low
XMS10 SM CK SD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ; master pass gate
XMS11 SMB SM VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; master inverter; W=1 drives the slave
XMS12 SMB SM VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; master inverter
XMS13 smf SMB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; master keeper
XMS14 smf SMB VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ; master keeper
XMS15 SM CK smf VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; keeper gate, closed while FB high
XMS16 SM CKB smf VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ; keeper gate
XMS17 SS CK SMB VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; slave pass gate, open while FB high; W=1
XMS18 SS CKB SMB VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ; slave pass gate
XMS19 SLIP SS VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; SLIP = NOR3(SS, sq1, LOCKB)
XMS20 SLIP sq1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; QD low clears
XMS21 SLIP LOCKB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; LOCK low holds clear
XMS22 ns22 LOCKB VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ; three-high p stack; W=2 drives SLIP's wire
XMS23 ns23 sq1 ns22 VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ; p stack
XMS24 SLIP SS ns23 VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ; p stack
XMS25 ssf SLIP VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; slave keeper
XMS26 ssf SLIP VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ; slave keeper
XMS27 SS CKB ssf VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; keeper gate, closed while FB low
XMS28 SS CK ssf VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ; keeper gate
XMS29 LOCKB LOCK VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; LOCK inverter, static
XMS30 LOCKB LOCK VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ; LOCK inverter
XMS31 squ1 QU VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ; dummy, matches XMS1 on QD
XMS32 squ1 QU VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ; dummy, matches XMS2
XMS33 refd REF VSS VSS sky130_fd_pr__nfet_01v8 W=0.85 L=0.15 ; dummy: REF's load equals FB's
XMS34 refd REF VDDD VDDD sky130_fd_pr__pfet_01v8 W=1.3 L=0.15 ; dummy, as XMS33
* --- output buffers: UP = 3 inverters, UPB = inverter, pass gate, inverter ---
XMO1 ou1 UPI VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ; UP path stage 1
XMO2 ou1 UPI VDDD VDDD sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 ; UP path stage 1
XMO3 ou2 ou1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; UP path stage 2
XMO4 ou2 ou1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ; UP path stage 2
XMO5 UP ou2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ; UP driver into 30 fF
XMO6 UP ou2 VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ; UP driver into 30 fF
XMO7 ou3 UPI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; UPB path stage 1
XMO8 ou3 UPI VDDD VDDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ; UPB path stage 1; W=2.5 keeps UPB's low pulse at ff_cold
XMO9 ou4 VDDD ou3 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ; pass gate: one stage of delay without inversion
XMO10 ou4 VSS ou3 VDDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ; pass gate
XMO11 UPB ou4 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ; UPB/DNB driver into 30 fF; n wider: UPB's fall meets UP's rise
XMO12 UPB ou4 VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ; UPB driver into 30 fF
XMO13 od1 DNI VSS VSS sky130_fd_pr__nfet_01v8 W=0.7 L=0.15 ; DN path, as UP
XMO14 od1 DNI VDDD VDDD sky130_fd_pr__pfet_01v8 W=1.4 L=0.15 ; as UP
XMO15 od2 od1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; as UP
XMO16 od2 od1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ; as UP
XMO17 DN od2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ; as UP
XMO18 DN od2 VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ; as UP
XMO19 od3 DNI VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ; as UPB
XMO20 od3 DNI VDDD VDDD sky130_fd_pr__pfet_01v8 W=2.5 L=0.15 ; as UPB
XMO21 od4 VDDD od3 VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ; as UPB
XMO22 od4 VSS od3 VDDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 ; as UPB
XMO23 DNB od4 VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.15 ; UPB/DNB driver into 30 fF, n wider so that its fall meets the rise of UP/DN
XMO24 DNB od4 VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ; as UPB
.ends
