"""AMBIT behavioural model"""

from model.errors import ModelError

__all__ = ["ModelError"]
