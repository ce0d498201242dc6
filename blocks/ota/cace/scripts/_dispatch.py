"""The one postprocess every OTA script hands to CACE.

CACE 2.13 loads each script with SourceFileLoader("user_script", path).load_module(): every script
runs in the same module object, so with parameters post-processed in parallel threads one script's
globals (helpers, postprocess itself) can replace another's between the load and the call. Each
script therefore binds `postprocess` to this same function, which dispatches on the bench's own
record columns to the bench's module, imported under its own name (loopgain, step, swing, noise).
"""


def postprocess(results, conditions):
    import loopgain
    import noise
    import step
    import swing
    for key, mod in (("va1r", loopgain), ("y_vod", step), ("lv", swing), ("sin", noise)):
        if key in results:
            return mod.post(results, conditions)
    raise ValueError(f"no OTA bench writes the columns {sorted(results)}")
