* SUPPLIES FROM POWER-UP
* VDD moves by vdd_step over 20 us from t_step. The defaults hold it flat past every run.
.param vdd_step=0 t_step=1
vsup VDD 0 pwl(0 0 10u {vdd} {t_step} {vdd} {t_step + 20u} {vdd + vdd_step})
vlogic VDDL 0 pwl(0 0 5u 0 15u {vddl})
iref 0 IREF 5u
vmids VMIDS 0 pwl(0 0 10u {vdd/2})
rmid VMIDS VMID 100

* LOAD
* Its resistor has its own branch for the residual reading.
rload ELEC LOADN 5k
vload LOADN VMID 0
cload ELEC VMID 10p

* MC'S SOURCE
* Tied to ground through its own source, so that Mc's current is read at the pin.
vmcs MCS 0 0

* CLOCK, RESET AND CONTROL PINS, 1 kOhm sources, 5 ns edges
* The including deck drives C0S to C4S, STIMS and CHKS.
vclks CLKS 0 pulse(0 {vddl} 2.5u 5n 5n 2.495u 5u)
rclk CLKS CLK 1k
vrsts RSTS 0 pwl(0 0 30u 0 30.005u {vddl})
rrst RSTS RST_N 1k
rc0 C0S CODE0 1k
rc1 C1S CODE1 1k
rc2 C2S CODE2 1k
rc3 C3S CODE3 1k
rc4 C4S CODE4 1k
rstim STIMS STIM 1k
rchk CHKS CHECK 1k

* CHANNEL
xtop VDD 0 VDDL IREF VMID ELEC MCS CLK RST_N CODE0 CODE1 CODE2 CODE3 CODE4 STIM CHECK
+ READY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 lilstimtrim
cready READY 0 20f
ctrim0 TRIM0 0 20f
ctrim1 TRIM1 0 20f
ctrim2 TRIM2 0 20f
ctrim3 TRIM3 0 20f
ctrim4 TRIM4 0 20f
