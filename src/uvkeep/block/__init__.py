"""The demonstration block (uvkeep library specification, section 6): a chain of INV_2
stages placed and routed by OpenROAD on the project's site, then signed off (flow.run)."""
