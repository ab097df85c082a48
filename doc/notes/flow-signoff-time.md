# Flow past its limit in the sign-off run

In the whole sign-off run of CI at commit e597aad the flow bench stopped at its own guard of 29 minutes, so the rows flow_routing, flow_setup, flow_hold and power_logic had no figure. The flow had started beside the settling and ten-cycle runs, the model bench at ff and each one's fits, and it reached the fill step after 28.9 minutes. Its detailed router alone took 19.4 minutes there (1633 s of user time at 144% of a core), against 14 to 17 minutes for the whole flow in one-bench runs.

Fix: the guard is 48 minutes and the bench's limit 50. The flow still ends within the wave of loop benches that it runs beside, so the whole run does not get longer. The fix has not yet been through a sign-off run.
