class MeasureError(ValueError):
    """A figure that the record cannot give, with a short reason and the detail."""

    def __init__(self, reason, detail):
        super().__init__(f"{reason}: {detail}")
        self.reason = reason
        self.detail = detail
