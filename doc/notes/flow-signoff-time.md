# Flow past its limit in the sign-off run

In the whole sign-off run of CI at commit e597aad the flow bench stopped at its own guard of 29 minutes, so the rows flow_routing, flow_setup, flow_hold and power_logic had no figure. The flow had started beside the settling and ten-cycle runs, the model bench at ff and each one's fits, and it reached the fill step after 28.9 minutes. Its detailed router alone took 19.4 minutes there (1633 s of user time at 144% of a core), against 14 to 17 minutes for the whole flow in one-bench runs.

Fix: the guard is 48 minutes and the bench's limit 50. The flow still ends within the wave of loop benches that it runs beside, so the whole run does not get longer. The fix has not yet been through a sign-off run.

The same wave slowed the settling and ten-cycle runs: the settling run took 53 minutes at tt and ss and ran past its 60 at ff (lock error 1.26 ps already printed), and the ten-cycle run took 53 to 55 minutes, against 38 to 43 in the sign-off run before the flow bench joined it. Their limits are now 75 minutes. The whole run then lasts about as long as CI allows, so the next step is to take load out of that wave (the flow on fewer threads, or the flow in the last wave with the short benches), not more time.
