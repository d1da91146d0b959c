class StepError(Exception):
    pass
