import os
import shutil
import tempfile
from pathlib import Path


def default_mode():
    mask = os.umask(0)
    os.umask(mask)
    return 0o666 & ~mask


def write_together(texts):
    """Writes every text over its target, or leaves every target as it was.

    The texts are staged next to their targets and renamed only when all are
    staged. A rename that fails part-way puts the replaced targets back from
    their backups, and the original error is raised.
    """
    targets = [Path(target) for target in texts]
    for target in targets:
        target.parent.mkdir(parents=True, exist_ok=True)

    staged, backups, replaced = [], {}, []
    try:
        # STAGE
        for target, text in zip(targets, texts.values()):
            handle, temporary = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.")
            staged.append(temporary)
            # mkstemp makes the file 0600, so give it the mode of the target or of a plain open.
            os.fchmod(handle, target.stat().st_mode & 0o7777 if target.exists() else default_mode())
            with os.fdopen(handle, "w") as stream:
                stream.write(text)

        # BACK UP
        for target in targets:
            if target.exists() and target not in backups:
                handle, backup = tempfile.mkstemp(dir=target.parent, prefix=f".{target.name}.old.")
                os.close(handle)
                backups[target] = backup
                shutil.copy2(target, backup)

        # RENAME
        try:
            for target, temporary in zip(targets, staged):
                os.replace(temporary, target)
                replaced.append(target)
        except BaseException:
            roll_back(replaced, backups)
            raise
    finally:
        for leftover in staged + list(backups.values()):
            if os.path.lexists(leftover):
                os.remove(leftover)
    return targets


def roll_back(replaced, backups):
    # Try every target, so one that cannot be put back does not strand the others.
    for target in reversed(replaced):
        try:
            if target in backups:
                try:
                    os.replace(backups[target], target)
                except OSError:
                    shutil.copyfile(backups[target], target)
            elif os.path.lexists(target):
                os.remove(target)
        except OSError:
            pass
